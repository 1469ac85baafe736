* The cells of bench strobe
* dline_d2s, extracted by the project
* dline_d2s
.subckt dline_d2s a b
.ends
