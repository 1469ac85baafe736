v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=t}
C {ipin.sym} -300 40 0 0 {name=p1 lab=c}
C {opin.sym} -300 80 0 0 {name=p2 lab=outp}
C {opin.sym} -300 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R3 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=t}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=gp}
T {divider: equal halves put the gate at 0.6-1.2 V, mean 0.9 V, from a rail-to-rail pad} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R4 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l10 lab=gp}
T {divider: about 5 kohm a half, pad load 10 kohm, gate RC under 15 ps} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R5 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1240 -30 0 1 {name=l11 lab=c}
C {lab_pin.sym} 1240 30 0 1 {name=l12 lab=gn}
T {divider: matched to R3} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=R6 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1760 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1760 30 0 1 {name=l14 lab=gn}
T {divider: matched to R4} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R1 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 210 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 200 270 0 1 {name=l16 lab=outn}
T {load: 0.55 V swing = 0.2 mA x R, delay = R x node load} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 720 210 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 270 0 1 {name=l18 lab=outp}
T {load: matched to R1} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=M0 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1220 240 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 1260 270 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1260 240 0 1 {name=l22 lab=vss}
T {tail: 0.2 mA, same device as the cml_bias replica, l=0.5u for output resistance} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=M1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1740 240 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 1780 270 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1780 240 0 1 {name=l26 lab=vss}
T {pair: full steering of 0.2 mA from a 0.55 V input swing} 1820 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 180 480 0 0 {name=l28 lab=gn}
C {lab_pin.sym} 220 510 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 220 480 0 1 {name=l30 lab=vss}
T {pair: matched to M1} 260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 480 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 720 510 0 1 {name=l32 lab=vss}
T {wire: to the first tap buffer} 780 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 480 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1240 450 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1240 510 0 1 {name=l34 lab=vss}
T {wire: matched to C1} 1300 520 0 0 0.2 0.2 {}
