* rx_dq: one DQ pin's Vref DAC with its even and odd samplers
.subckt rx_dq in vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 clk_e clk_o q_e q_o vdd vss
xvref vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 vref vdd vss rx_vref
xeven in vref clk_e q_e qb_e vdd vss rx_sampler
xodd in vref clk_o q_o qb_o vdd vss rx_sampler
.ends rx_dq
