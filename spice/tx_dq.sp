* tx_dq: one DQ transmitter pin

.subckt tx_dq d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g pad vdd vss
xser d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g serial vdd vss ser8
xpredrv serial pu_n pd vdd vss tx_predrv
xdrv pu_n pd pad vdd vss tx_drv
.ends tx_dq
