* ser8: 8:4:2:1 serializer tree

.subckt ser8 d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g q vdd vss

* 250 MHz stage, bit-reversed inputs so d0 leaves first
xsplit_1a ck250 ck_1a ckb_1a vdd vss ck_split
xmux_1a d0 d4 ck_1a ckb_1a q_1a vdd vss ser_mux2
xsplit_1b ck250 ck_1b ckb_1b vdd vss ck_split
xmux_1b d2 d6 ck_1b ckb_1b q_1b vdd vss ser_mux2
xsplit_1c ck250 ck_1c ckb_1c vdd vss ck_split
xmux_1c d1 d5 ck_1c ckb_1c q_1c vdd vss ser_mux2
xsplit_1d ck250 ck_1d ckb_1d vdd vss ck_split
xmux_1d d3 d7 ck_1d ckb_1d q_1d vdd vss ser_mux2

* 500 MHz stage
xsplit_2a ck500 ck_2a ckb_2a vdd vss ck_split
xmux_2a q_1a q_1b ck_2a ckb_2a q_2a vdd vss ser_mux2
xsplit_2b ck500 ck_2b ckb_2b vdd vss ck_split
xmux_2b q_1c q_1d ck_2b ckb_2b q_2b vdd vss ser_mux2

* 1 GHz stage
xsplit_3 ck1g ck_3 ckb_3 vdd vss ck_split
xmux_3 q_2a q_2b ck_3 ckb_3 q vdd vss ser_mux2

.ends ser8
