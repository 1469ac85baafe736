* tx_dqs: strobe transmitter, launched like the last ser8 stage

.subckt tx_dqs ck1g t c vdd vss

* one clock splitter a mux, exactly as in ser8's 1 GHz stage
xsplit_t ck1g ck_t ckb_t vdd vss ck_split
xmux_t vdd vss ck_t ckb_t d_t vdd vss ser_mux2
xsplit_c ck1g ck_c ckb_c vdd vss ck_split
xmux_c vss vdd ck_c ckb_c d_c vdd vss ser_mux2

xdrv d_t d_c t c vdd vss dqs_drv
.ends tx_dqs
