* Spodex strobe delay line and converter: 32 CML taps, three levels of 4:1 muxes, fine caps, CML to CMOS

.subckt dline_d2s inp inn code6 code5 code4 code3 code2 code1 code0 trim linep linen out ibias vdd vss

* tap chain
xbuf0 inp inn tap0p tap0n ibias vdd vss cml_buf
xbuf1 tap0p tap0n tap1p tap1n ibias vdd vss cml_buf
xbuf2 tap1p tap1n tap2p tap2n ibias vdd vss cml_buf
xbuf3 tap2p tap2n tap3p tap3n ibias vdd vss cml_buf
xbuf4 tap3p tap3n tap4p tap4n ibias vdd vss cml_buf
xbuf5 tap4p tap4n tap5p tap5n ibias vdd vss cml_buf
xbuf6 tap5p tap5n tap6p tap6n ibias vdd vss cml_buf
xbuf7 tap6p tap6n tap7p tap7n ibias vdd vss cml_buf
xbuf8 tap7p tap7n tap8p tap8n ibias vdd vss cml_buf
xbuf9 tap8p tap8n tap9p tap9n ibias vdd vss cml_buf
xbuf10 tap9p tap9n tap10p tap10n ibias vdd vss cml_buf
xbuf11 tap10p tap10n tap11p tap11n ibias vdd vss cml_buf
xbuf12 tap11p tap11n tap12p tap12n ibias vdd vss cml_buf
xbuf13 tap12p tap12n tap13p tap13n ibias vdd vss cml_buf
xbuf14 tap13p tap13n tap14p tap14n ibias vdd vss cml_buf
xbuf15 tap14p tap14n tap15p tap15n ibias vdd vss cml_buf
xbuf16 tap15p tap15n tap16p tap16n ibias vdd vss cml_buf
xbuf17 tap16p tap16n tap17p tap17n ibias vdd vss cml_buf
xbuf18 tap17p tap17n tap18p tap18n ibias vdd vss cml_buf
xbuf19 tap18p tap18n tap19p tap19n ibias vdd vss cml_buf
xbuf20 tap19p tap19n tap20p tap20n ibias vdd vss cml_buf
xbuf21 tap20p tap20n tap21p tap21n ibias vdd vss cml_buf
xbuf22 tap21p tap21n tap22p tap22n ibias vdd vss cml_buf
xbuf23 tap22p tap22n tap23p tap23n ibias vdd vss cml_buf
xbuf24 tap23p tap23n tap24p tap24n ibias vdd vss cml_buf
xbuf25 tap24p tap24n tap25p tap25n ibias vdd vss cml_buf
xbuf26 tap25p tap25n tap26p tap26n ibias vdd vss cml_buf
xbuf27 tap26p tap26n tap27p tap27n ibias vdd vss cml_buf
xbuf28 tap27p tap27n tap28p tap28n ibias vdd vss cml_buf
xbuf29 tap28p tap28n tap29p tap29n ibias vdd vss cml_buf
xbuf30 tap29p tap29n tap30p tap30n ibias vdd vss cml_buf
xbuf31 tap30p tap30n tap31p tap31n ibias vdd vss cml_buf

* The dummy buffer gives tap 31 the same load as every other tap.
xbuf32 tap31p tap31n dummyp dummyn ibias vdd vss cml_buf

* Select decoders. Only the muxes on the selected path get a select: each decoder
* below takes its supply from the line above, so its outputs are all low unless that
* line is high. A level-1 mux that switched while its group was unselected would
* couple its output back into its taps and move the delay of every later tap.
xdec3 vss code6 grp0 grp1 spare0 spare1 vdd vss dline_dec
xdec2_0 code5 code4 sel2_0_0 sel2_0_1 sel2_0_2 sel2_0_3 grp0 vss dline_dec
xdec2_1 code5 code4 sel2_1_0 sel2_1_1 sel2_1_2 sel2_1_3 grp1 vss dline_dec
xdec1_0 code3 code2 sel1_0_0 sel1_0_1 sel1_0_2 sel1_0_3 sel2_0_0 vss dline_dec
xdec1_1 code3 code2 sel1_1_0 sel1_1_1 sel1_1_2 sel1_1_3 sel2_0_1 vss dline_dec
xdec1_2 code3 code2 sel1_2_0 sel1_2_1 sel1_2_2 sel1_2_3 sel2_0_2 vss dline_dec
xdec1_3 code3 code2 sel1_3_0 sel1_3_1 sel1_3_2 sel1_3_3 sel2_0_3 vss dline_dec
xdec1_4 code3 code2 sel1_4_0 sel1_4_1 sel1_4_2 sel1_4_3 sel2_1_0 vss dline_dec
xdec1_5 code3 code2 sel1_5_0 sel1_5_1 sel1_5_2 sel1_5_3 sel2_1_1 vss dline_dec
xdec1_6 code3 code2 sel1_6_0 sel1_6_1 sel1_6_2 sel1_6_3 sel2_1_2 vss dline_dec
xdec1_7 code3 code2 sel1_7_0 sel1_7_1 sel1_7_2 sel1_7_3 sel2_1_3 vss dline_dec

* level 1: mux m takes taps 4m to 4m+3
xmux1_0 tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n sel1_0_0 sel1_0_1 sel1_0_2 sel1_0_3 l1_0p l1_0n ibias vdd vss cml_mux4
xmux1_1 tap4p tap4n tap5p tap5n tap6p tap6n tap7p tap7n sel1_1_0 sel1_1_1 sel1_1_2 sel1_1_3 l1_1p l1_1n ibias vdd vss cml_mux4
xmux1_2 tap8p tap8n tap9p tap9n tap10p tap10n tap11p tap11n sel1_2_0 sel1_2_1 sel1_2_2 sel1_2_3 l1_2p l1_2n ibias vdd vss cml_mux4
xmux1_3 tap12p tap12n tap13p tap13n tap14p tap14n tap15p tap15n sel1_3_0 sel1_3_1 sel1_3_2 sel1_3_3 l1_3p l1_3n ibias vdd vss cml_mux4
xmux1_4 tap16p tap16n tap17p tap17n tap18p tap18n tap19p tap19n sel1_4_0 sel1_4_1 sel1_4_2 sel1_4_3 l1_4p l1_4n ibias vdd vss cml_mux4
xmux1_5 tap20p tap20n tap21p tap21n tap22p tap22n tap23p tap23n sel1_5_0 sel1_5_1 sel1_5_2 sel1_5_3 l1_5p l1_5n ibias vdd vss cml_mux4
xmux1_6 tap24p tap24n tap25p tap25n tap26p tap26n tap27p tap27n sel1_6_0 sel1_6_1 sel1_6_2 sel1_6_3 l1_6p l1_6n ibias vdd vss cml_mux4
xmux1_7 tap28p tap28n tap29p tap29n tap30p tap30n tap31p tap31n sel1_7_0 sel1_7_1 sel1_7_2 sel1_7_3 l1_7p l1_7n ibias vdd vss cml_mux4

* level 2
xmux2_0 l1_0p l1_0n l1_1p l1_1n l1_2p l1_2n l1_3p l1_3n sel2_0_0 sel2_0_1 sel2_0_2 sel2_0_3 l2_0p l2_0n ibias vdd vss cml_mux4
xmux2_1 l1_4p l1_4n l1_5p l1_5n l1_6p l1_6n l1_7p l1_7n sel2_1_0 sel2_1_1 sel2_1_2 sel2_1_3 l2_1p l2_1n ibias vdd vss cml_mux4

* Level 3 uses two inputs. The spare pairs are held off with their gates and selects at vss.
xmux3 l2_0p l2_0n l2_1p l2_1n vss vss vss vss grp0 grp1 vss vss linep linen ibias vdd vss cml_mux4

* fine steps
xfine linep linen code1 code0 vdd vss cml_fine

* conversion to CMOS
xd2s linep linen trim out ibias vdd vss cml_d2s

.ends dline_d2s
