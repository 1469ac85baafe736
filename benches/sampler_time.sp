sampler decision time against vref and under swinging data, and the pin receiver's offset and aperture
@INCLUDES@

* ref steps through the points behind 100 ohm; in sits 20 mV above or below it, then swings
* 0.5 V either side of ref a quarter period after each edge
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

* the lane's pin receiver on its own DAC, clocked as clk_e and clk_o, with its pin behind 50 ohm
Vdd_rx vdd_rx 0 @VDD@
@CODE_SOURCES@
Vpin_src pin_src 0 pwl(@PIN_PWL@)
Rpin pin_src pin 50
Vclk_e clk_e_src 0 pulse(0 @VDD@ @CLK_DELAY@ @EDGE@ @EDGE@ @CLK_HIGH@ @PERIOD@)
Rclk_e clk_e_src clk_e 100
Vclk_o clk_o_src 0 pulse(@VDD@ 0 @CLK_DELAY@ @EDGE@ @EDGE@ @CLK_HIGH@ @PERIOD@)
Rclk_o clk_o_src clk_o 100
xrx pin code5 code4 code3 code2 code1 code0 clk_e clk_o q_e q_o vdd_rx 0 rx_dq
Cq_e q_e 0 @LOAD@
Cq_o q_o 0 @LOAD@

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @STEP@ @STOP@ 0 @TMAX@
wrdata @TABLE@ v(clk) v(q) v(qb) v(in) v(ref) i(vclk) i(vdd_sampler)
wrdata @PIN_TABLE@ v(clk_e) v(clk_o) v(pin) v(q_e) v(q_o) v(xrx.vref) v(xrx.xeven.pa) v(xrx.xeven.pb)
.endc
.end
