* Spodex DQ transmitter: each stage's own noise with the pad held at its crossing, and the edge slopes
@INCLUDES@

Vdd_dq vdd_dq 0 @VDD@

* the 500 MHz stage's outputs held apart, so the 1 GHz clock alone times the edges as in ser8
Vd0 q_2a 0 @VDD@
Vd1 q_2b 0 0

* ck1g from the servo for the held point, from the pulse for the slopes. The servo's
* output is bounded to the supplies, or Newton can find a false point far outside them,
* and its sense filter has a time constant of 1e9 s, so the loop is open over the whole
* noise band. The clock's 50 ohm is noiseless because the clock's own jitter is not
* the transmitter's.
Vservo_on servo_on 0 1
Rsense pad sense 1k noisy=0
Csense sense 0 1e6
Bservo bounded 0 v = @MID@ + @MID@ * tanh(@SERVO_GAIN@ * (v(sense) - @MID@) * v(servo_on) / @MID@)
Vinput servo bounded dc 0 ac 1
Vpulse ck1g_src servo dc 0 pulse(-@MID@ @MID@ @START@ @CLOCK_EDGE@ @CLOCK_EDGE@ @CLOCK_HIGH@ @PERIOD@)
Rck1g ck1g_src ck1g 50 noisy=0

* the 1 GHz stage of ser8 and the rest of tx_dq
xsplit_3 ck1g ck_3 ckb_3 vdd_dq 0 ck_split
xmux_3 q_2a q_2b ck_3 ckb_3 serial vdd_dq 0 ser_mux2
xpredrv serial pu_n pd vdd_dq 0 tx_predrv
xdrv pu_n pd pad vdd_dq 0 tx_drv

* the pad on the victim trace, neighbours held by quiet drivers, as in the transmitter bench
xchan quiet1 pad quiet2 far1 pad_far far2 0 chan_4mm
Rquiet1 quiet1 0 40 noisy=0
Rquiet2 quiet2 0 40 noisy=0

@HOLDS@

* The mux's latch is tied to the d1 it took while ck was low, for the held point only.
* With ck near its threshold the latch is opaque and can settle either way, and one
* way gives a second operating point with the pad at a rail.
Vlatch_1 latch_1 0 @VDD@
Rlatch_1 latch_1 xmux_3.l 1 noisy=0
Vlatch_0 latch_0 0 0
Rlatch_0 latch_0 xmux_3.lb 1 noisy=0

* start Newton near the crossing
.nodeset @NODESETS@

.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-4 vntol=1e-8
@NOISE_RUNS@
alter Vservo_on dc = 0
alter Rlatch_1 1e15
alter Rlatch_0 1e15
option reltol=1e-3 vntol=1e-6
tran 1p @STOP@ 0 @TMAX@
wrdata @TRAN_TABLE@ @TRAN_NODES@
.endc

.end
