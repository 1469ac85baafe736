* Spodex strobe receive path: pads to sampler clocks

.subckt dqs_path t c code6 code5 code4 code3 code2 code1 code0 en hold clk_e clk_o vdd vss

* bias for every CML tail
xbias en ibias vdd vss cml_bias

* receiver, delay line and conversion to CMOS
xrx t c rxp rxn ibias vdd vss dqs_rx
xdline rxp rxn code6 code5 code4 code3 code2 code1 code0 trim linep linen d2s ibias vdd vss dline_d2s

* sampler clock drivers
xdrv d2s clk_e clk_o vdd vss clk_drv

* duty loop
xdcc clk_e clk_o hold trim vdd vss dcc

.ends dqs_path
