* Spodex strobe receive path at one delay code, duty loop from a cold start or a stored loop state
@INCLUDES@

* strobe pads, rail to rail at 1 GHz behind 50 ohm, starting at @START@
Vstrobe_t tsrc 0 pulse(0 @VDD@ @START@ 80p 80p 420p 1n)
Vstrobe_c csrc 0 pulse(@VDD@ 0 @START@ 80p 80p 420p 1n)
Rstrobe_t tsrc t 50
Rstrobe_c csrc c 50

Ven en 0 @VDD@
@HOLD@
Vdd_path vdd_path 0 @VDD@
Vdd_load vdd_load 0 @VDD@

* delay code
@CODES@

xpath t c code6 code5 code4 code3 code2 code1 code0 en hold clk_e clk_o vdd_path 0 dqs_path

* nine even and nine odd samplers
@LOADS@

* 10 Gohm from every node to ground lets source stepping finish, where gmin stepping
* fails and an rppd's inner node goes singular; it leaks about 0.1 nA a node. At 1 Tohm
* one tt mismatch sample failed its operating point at code 0, and at 1 Gohm the ff
* corner did; 10 Gohm finished at codes 0 and 127 at tt, ss, ff and in all 30 samples.
* The plain Newton solve and both gmin steppings fail here before source stepping
* succeeds, so the operating point goes straight to source stepping. Keep KLU out:
* under KLU source stepping failed at code 127 in tt mismatch sample 16.
.option rshunt=1e10 gminsteps=0 noopiter

@INITIAL@
.tran 1p @STOP@ 0 @TMAX@

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vin = v(t) - v(c)
wrdata @TABLE@ vin v(clk_e) v(clk_o) v(xpath.trim) i(Vdd_path) v(xpath.xdcc.e1) v(xpath.xdcc.ve) v(xpath.xdcc.o1) v(xpath.xdcc.vo)
.endc

.end
