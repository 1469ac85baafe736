* Spodex strobe transmitter: one pad's stages, each by its own noise with that pad held at the crossing, and the edge slopes
@INCLUDES@

Vdd_dqs vdd_dqs 0 @VDD@

xdqs ck1g t c vdd_dqs 0 tx_dqs

* each pad on the victim trace of its own channel, neighbours held by quiet drivers, as in the transmitter bench
xchan_t quiet_t1 t quiet_t2 far_t1 t_far far_t2 0 chan_4mm
Rquiet_t1 quiet_t1 0 40 noisy=0
Rquiet_t2 quiet_t2 0 40 noisy=0
xchan_c quiet_c1 c quiet_c2 far_c1 c_far far_c2 0 chan_4mm
Rquiet_c1 quiet_c1 0 40 noisy=0
Rquiet_c2 quiet_c2 0 40 noisy=0

* ck1g from the servo for the held point, from the pulse for the slopes. The servo's
* output is bounded to the supplies, or Newton can find a false point far outside them,
* and its sense filter has a time constant of 1e9 s, so the loop is open over the whole
* noise band. t falls as ck1g rises and c rises, hence the sign. The clock's 50 ohm is
* noiseless because the clock's own jitter is not the transmitter's.
Vservo_on servo_on 0 1
Rsense @HELD_PAD@ sense 1k noisy=0
Csense sense 0 1e6
Bservo bounded 0 v = @MID@ @SIGN@ @MID@ * tanh(@SERVO_GAIN@ * (v(sense) - @MID@) * v(servo_on) / @MID@)
Vinput servo bounded dc 0 ac 1
Vpulse ck1g_src servo dc 0 pulse(-@MID@ @MID@ @START@ @CLOCK_EDGE@ @CLOCK_EDGE@ @CLOCK_HIGH@ @PERIOD@)
Rck1g ck1g_src ck1g 50 noisy=0

@HOLDS@

* Each mux's latch is tied to the d1 it took while ck was low, for the held point only.
* With ck near its threshold the latch is opaque and can settle either way, and one
* way gives a second operating point with the pad at a rail.
Vlatch_t1 latch_t1 0 @VDD@
Rlatch_t1 latch_t1 xdqs.xmux_t.l 1 noisy=0
Vlatch_t0 latch_t0 0 0
Rlatch_t0 latch_t0 xdqs.xmux_t.lb 1 noisy=0
Vlatch_c0 latch_c0 0 0
Rlatch_c0 latch_c0 xdqs.xmux_c.l 1 noisy=0
Vlatch_c1 latch_c1 0 @VDD@
Rlatch_c1 latch_c1 xdqs.xmux_c.lb 1 noisy=0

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
alter Rlatch_t1 1e15
alter Rlatch_t0 1e15
alter Rlatch_c0 1e15
alter Rlatch_c1 1e15
option reltol=1e-3 vntol=1e-6
tran 1p @STOP@ 0 @TMAX@
wrdata @TRAN_TABLE@ @TRAN_NODES@
.endc

.end
