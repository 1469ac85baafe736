* Spodex far-end steps: DQ transmitter into the interposer between two aggressors

@INCLUDES@

vtxdq  vdd_txdq  0 {vdd}
vrxdq  vdd_rxdq  0 {vdd}

* bench clocks as the lane drives them, rising edges aligned
vck250 ck250_s 0 pulse(0 {vdd} @CLOCK_START@ @CLOCK_EDGE@ @CLOCK_EDGE@ {2n-@CLOCK_EDGE@} 4n)
rck250 ck250_s ck250 @CLOCK_R@
vck500 ck500_s 0 pulse(0 {vdd} @CLOCK_START@ @CLOCK_EDGE@ @CLOCK_EDGE@ {1n-@CLOCK_EDGE@} 2n)
rck500 ck500_s ck500 @CLOCK_R@
vck1g  ck1g_s  0 pulse(0 {vdd} @CLOCK_START@ @CLOCK_EDGE@ @CLOCK_EDGE@ {0.5n-@CLOCK_EDGE@} 1n)
rck1g  ck1g_s  ck1g  @CLOCK_R@

* parallel words and aggressors
@SOURCES@

xtx d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g dq_pad vdd_txdq 0 tx_dq

* interposer: aggressor, victim, aggressor
xchan agg1_pad dq_pad agg2_pad agg1_rx dq_rx agg2_rx 0 chan_4mm

* even and odd samplers as the far-end load, clocks held low so they sit in reset, and Vref
* from a source, since the DAC's ladder would double the run for a static node
vclk clk_s 0 0
rclke clk_s clk_e 1k
rclko clk_s clk_o 1k
vref vref_s 0 {vdd/2}
rref vref_s vref 1k
cref vref 0 2p
xeven dq_rx vref clk_e q_e qb_e vdd_rxdq 0 rx_sampler
xodd dq_rx vref clk_o q_o qb_o vdd_rxdq 0 rx_sampler

* Trapezoidal steps of at most 20 ps save a quarter of the run against gear at 10 ps,
* and move the half-swing crossings by under 0.2 ps at ss.
.options klu reltol=1e-3 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@ 0 @TMAX@
linearize
wrdata @TABLE@ v(dq_rx) v(dq_pad)
.endc

.end
