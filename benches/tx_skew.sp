tx_skew: DQ and DQS launch into the channel
@INCLUDES@

.param supply=@VDD@

* supplies, one a pin
vdd_dq vdd_dq 0 {supply}
vdd_dqs vdd_dqs 0 {supply}

* clocks, rising edges aligned, through 50 ohm
vck250 ck250_src 0 pulse(0 {supply} @CK_DELAY@ @CK_EDGE@ @CK_EDGE@ @CK250_HIGH@ 4n)
vck500 ck500_src 0 pulse(0 {supply} @CK_DELAY@ @CK_EDGE@ @CK_EDGE@ @CK500_HIGH@ 2n)
vck1g ck1g_src 0 pulse(0 {supply} @CK_DELAY@ @CK_EDGE@ @CK_EDGE@ @CK1G_HIGH@ 1n)
rck250 ck250_src ck250 50
rck500 ck500_src ck500 50
rck1g ck1g_src ck1g 50

* data words from the gearbox flops, through 200 ohm
@DATA_SOURCES@

xdq d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g dq vdd_dq 0 tx_dq
xdqs ck1g t c vdd_dqs 0 tx_dqs

* each pin on the victim trace of its own channel, neighbours held by quiet drivers
xchan_dq quiet_dq1 dq quiet_dq2 far_dq1 dq_far far_dq2 0 chan_4mm
rquiet_dq1 quiet_dq1 0 40
rquiet_dq2 quiet_dq2 0 40
xchan_t quiet_t1 t quiet_t2 far_t1 t_far far_t2 0 chan_4mm
rquiet_t1 quiet_t1 0 40
rquiet_t2 quiet_t2 0 40
xchan_c quiet_c1 c quiet_c2 far_c1 c_far far_c2 0 chan_4mm
rquiet_c1 quiet_c1 0 40
rquiet_c2 quiet_c2 0 40

* Trapezoidal steps of at most 10 ps place the pad edges within 0.25 ps of gear at 5 ps
* at half to two thirds of the cost. Gear at 10 ps puts them 2 ps late at tt.
* Source stepping finds the operating point in 0.4 to 0.9 s, where gmin stepping took
* 0.9 to 3.2 s, with every latch of ser8 in the same state and no node more than 0.3 mV
* apart at the three corners.
.options klu reltol=1e-3 gminsteps=0
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @OUTPUT@ v(ck250) v(ck1g) v(xdq.serial) v(dq) v(dq_far) v(t) v(c) i(vdd_dq) i(vdd_dqs)
.endc
.end
