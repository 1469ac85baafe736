v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inn}
C {opin.sym} -300 80 0 0 {name=p2 lab=outp}
C {opin.sym} -300 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=outn}
T {load: 0.55 V swing = 0.2 mA x R, delay = R x node load} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l10 lab=outp}
T {load: matched to R1} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M0 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 1260 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l14 lab=vss}
T {tail: 0.2 mA, same device as the cml_bias replica, l=0.5u for output resistance} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=M1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1740 0 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 1780 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1780 0 0 1 {name=l18 lab=vss}
T {pair: full steering of 0.2 mA from a 0.55 V input swing} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 180 240 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 220 240 0 1 {name=l22 lab=vss}
T {pair: matched to M1} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 240 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 720 270 0 1 {name=l24 lab=vss}
T {wire: tap to the next buffer and to its mux input} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 240 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1240 210 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1240 270 0 1 {name=l26 lab=vss}
T {wire: matched to C1} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 240 0 0 {name=C3 model=cap_cmim w=2.33e-6 l=2.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 210 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1760 270 0 1 {name=l28 lab=vss}
T {delay load: sets the coarse step near 56 ps at tt, MIM like the fine units} 1820 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 480 0 0 {name=C4 model=cap_cmim w=2.33e-6 l=2.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 200 510 0 1 {name=l30 lab=vss}
T {delay load: matched to C3} 260 520 0 0 0.2 0.2 {}
