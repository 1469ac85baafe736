* Spodex lane: one DQ pin between two driven aggressors, and the strobe pair, over 4 mm

@INCLUDES@

* supplies, one source each so energy can be split
vtxdq  vdd_txdq  0 {vdd}
vrxdq  vdd_rxdq  0 {vdd}
vtxdqs vdd_txdqs 0 {vdd}
vrxdqs vdd_rxdqs 0 {vdd}
vload  vdd_load  0 {vdd}

* bench clocks, rising edges aligned
vck250 ck250_s 0 pulse(0 {vdd} @CLOCK_START@ @CLOCK_EDGE@ @CLOCK_EDGE@ {2n-@CLOCK_EDGE@} 4n)
rck250 ck250_s ck250 @CLOCK_R@
vck500 ck500_s 0 pulse(0 {vdd} @CLOCK_START@ @CLOCK_EDGE@ @CLOCK_EDGE@ {1n-@CLOCK_EDGE@} 2n)
rck500 ck500_s ck500 @CLOCK_R@
vck1g  ck1g_s  0 pulse(0 {vdd} @CLOCK_START@ @CLOCK_EDGE@ @CLOCK_EDGE@ {0.5n-@CLOCK_EDGE@} 1n)
rck1g  ck1g_s  ck1g  @CLOCK_R@

* parallel data, aggressors and codes
@SOURCES@

* DQ transmitter
xtx d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g dq_pad vdd_txdq 0 tx_dq

* strobe transmitter
xtxs ck1g dqs_t dqs_c vdd_txdqs 0 tx_dqs

* interposer: aggressor, victim, aggressor
xchan agg1_pad dq_pad agg2_pad agg1_rx dq_rx agg2_rx 0 chan_4mm

* interposer: strobe pair beside a quiet trace held low at the transmitter
xchans dqs_t dqs_c quiet_pad dqs_t_rx dqs_c_rx quiet_rx 0 chan_4mm
rquiet quiet_pad 0 40

* strobe receive path
xpath dqs_t_rx dqs_c_rx dly6 dly5 dly4 dly3 dly2 dly1 dly0 en hold clk_e clk_o vdd_rxdqs 0 dqs_path
vhold hold 0 0

* DQ receiver
xrx dq_rx vref5 vref4 vref3 vref2 vref1 vref0 clk_e clk_o q_e q_o vdd_rxdq 0 rx_dq

* the other eight pins' samplers, on a supply that is not counted
vother_in  other_in  0 {0.55*vdd}
vother_ref other_ref 0 {0.5*vdd}
@OTHER_SAMPLERS@

* 1 Tohm from every node to ground lets source stepping finish at ff, where gmin stepping fails
* on an inner node of a dcc rppd; it leaks about a picoampere. Gmin stepping fails at every
* corner, so the operating point goes straight to source stepping (13 s instead of 26 s at tt).
* trtol=14 cut the time points by 17% and moved no clock or data edge by more than 1 ps.
.options klu method=gear maxord=2 reltol=@RELTOL@ rshunt=1e12 gminsteps=0 trtol=14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata lane.dat v(dq_pad) v(dq_rx) v(dqs_t_rx) v(dqs_c_rx) v(clk_e) v(clk_o) v(q_e) v(q_o) v(xrx.vref) @TRIM_PROBE@ i(vtxdq) i(vrxdq) i(vtxdqs) i(vrxdqs) i(vload)
.endc

.end
