* Spodex strobe receive path with its delay code stepped while the strobe runs
@INCLUDES@

* strobe pads, rail to rail at 1 GHz with 80 ps edges behind 50 ohm
@STROBE@
Rstrobe_t tsrc t 50
Rstrobe_c csrc c 50

Ven en 0 @VDD@
Vdd_path vdd_path 0 @VDD@
Vdd_load vdd_load 0 @VDD@

* delay code and dcc's hold from the logic's flops, about 1 kohm each
@CODES@
@HOLD@

xpath t c code6 code5 code4 code3 code2 code1 code0 en hold clk_e clk_o vdd_path 0 dqs_path

* nine even and nine odd samplers
@LOADS@

* 1 Tohm from every node to ground lets source stepping finish at ff, where gmin
* stepping fails and an rppd's inner node goes singular; it leaks about a picoampere.
* The plain Newton solve and both gmin steppings fail here at every corner before source
* stepping succeeds, so the operating point goes straight to source stepping (7 s instead
* of 26 s at tt). KLU gives the same waveforms as the default solver in less time.
.option rshunt=1e12 gminsteps=0 noopiter klu

.tran 1p @STOP@ 0 @TMAX@

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vin = v(t) - v(c)
wrdata @TABLE@ vin v(clk_e) v(clk_o) v(xpath.trim) i(Vdd_path)
.endc

.end
