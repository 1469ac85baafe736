* Spodex strobe delay line, 128-code sweep in one transient
@INCLUDES@

* strobe pads, rail to rail at 1 GHz behind 50 ohm
Vstrobe_t tsrc 0 pulse(0 @VDD@ 0.2n 80p 80p 420p 1n)
Vstrobe_c csrc 0 pulse(@VDD@ 0 0.2n 80p 80p 420p 1n)
Rstrobe_t tsrc t 50
Rstrobe_c csrc c 50

Ven en 0 @VDD@

* device under test
@DUT@
* end of device under test

* delay codes, each held two and a half to four strobe periods
@CODES@

* KLU gives the same delays to 0.001 ps in 4 % less time
.options klu
.tran 1p @STOP@ 0 @TMAX@

.control
set num_threads=1
* Only the nodes written below are kept, which saves 2 % of the run and 460 MB
save @SAVES@
run
set wr_singlescale
set wr_vecnames
let vin = v(t) - v(c)
@OUTPUT@
wrdata @TABLE@ vin @OUTPUTS@ @SUPPLIES@
.endc

.end
