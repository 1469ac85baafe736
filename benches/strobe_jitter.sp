* Spodex strobe receive path: noise at the clock driver's input and at one buffer, and the edge slopes there
@INCLUDES@

* strobe pads behind 50 ohm; held at the crossing for .noise, rail to rail at 1 GHz for the slope
Vstrobe_t tsrc 0 dc @MID@ ac 1 pulse(0 @VDD@ @START@ 80p 80p 420p 1n)
Vstrobe_c csrc 0 dc @MID@ pulse(@VDD@ 0 @START@ 80p 80p 420p 1n)
Rstrobe_t tsrc t 50
Rstrobe_c csrc c 50

Ven en 0 @VDD@
Vhold hold 0 0
Vdd_path vdd_path 0 @VDD@

* delay code
@CODES@

xpath t c code6 code5 code4 code3 code2 code1 code0 en hold clk_e clk_o vdd_path 0 dqs_path

* sampler clock loads
@LOADS@

* The trim is left free for .noise and then held at its operating point through
* 1 ohm, so that the edges are timed at the state the noise was found in and
* not while dcc settles.
Vtrim_hold trim_hold 0 0
Rtrim_hold trim_hold xpath.trim 1e15

* Dynamic and true gmin stepping both fail on this path before source stepping
* succeeds, so we go straight to source stepping.
.option rshunt=1e12 gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* The noise of a path held at its crossing depends on the operating point's last
* microvolts, so that point is solved to a tighter tolerance than the transient.
option reltol=1e-4 vntol=1e-8
op
set trim_op = $&v(xpath.trim)
echo "crossing trim" > @OP_TABLE@
echo "$&v(@NODE@) $trim_op" >> @OP_TABLE@

if @PATH@
  noise v(@NODE@) Vstrobe_t dec @POINTS@ @FSTART@ @FSTOP@
  setplot previous
  wrdata @NOISE_TABLE@ onoise_spectrum
end

* A buffer's own noise is what its output carries beyond its input's noise times its gain.
* Held at the crossing, the chain amplifies each buffer's noise by the gain of every later
* one, which a limiting chain does not, so each buffer is timed by its own edge instead.
if @BUFFER@
  noise v(@TAP_OUT@p, @TAP_OUT@n) Vstrobe_t dec @POINTS@ @FSTART@ @FSTOP@
  setplot previous
  wrdata @TAP_OUT_TABLE@ onoise_spectrum
  noise v(@TAP_IN@p, @TAP_IN@n) Vstrobe_t dec @POINTS@ @FSTART@ @FSTOP@
  setplot previous
  wrdata @TAP_IN_TABLE@ onoise_spectrum
  ac dec @POINTS@ @FSTART@ @FSTOP@
  let tap_gain = mag((v(@TAP_OUT@p) - v(@TAP_OUT@n)) / (v(@TAP_IN@p) - v(@TAP_IN@n)))
  wrdata @GAIN_TABLE@ tap_gain
end
alter Vtrim_hold dc = $trim_op
alter Rtrim_hold 1
option reltol=1e-3 vntol=1e-6
tran 1p @STOP@ 0 @TMAX@
wrdata @TRAN_TABLE@ v(@NODE@) v(clk_e) v(xpath.trim) v(@TAP_OUT@p) v(@TAP_OUT@n)
.endc

.end
