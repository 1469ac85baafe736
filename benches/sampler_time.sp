sampler decision time against Vref
@INCLUDES@

* ref steps through the points behind 100 ohm; in sits 20 mV above or below it
Vdd_sampler vdd_sampler 0 @VDD@
Vref_src ref_src 0 pwl(@REF_PWL@)
Rref ref_src ref 100
Cref ref 0 2p
Vin_src in_src 0 pwl(@IN_PWL@)
Rin in_src in 50
Vclk clk_src 0 pulse(0 @VDD@ @CLK_DELAY@ @EDGE@ @EDGE@ @CLK_HIGH@ @PERIOD@)
Rclk clk_src clk 100
xsampler in ref clk q qb vdd_sampler 0 rx_sampler
Cq q 0 @LOAD@
Cqb qb 0 @LOAD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @STEP@ @STOP@
wrdata @TABLE@ v(clk) v(q) v(qb) v(in) v(ref) i(vclk) i(vdd_sampler)
.endc
.end
