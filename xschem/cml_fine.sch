v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=outp}
C {iopin.sym} -300 40 0 0 {name=p1 lab=outn}
C {ipin.sym} -300 80 0 0 {name=p2 lab=code1}
C {ipin.sym} -300 120 0 0 {name=p3 lab=code0}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 200 30 0 1 {name=l7 lab=x0p}
T {unit: 0.22 of a coarse step at tt through the load R} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l8 lab=x0p}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=code0}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=vss}
T {switch: on resistance well under the load R, small off capacitance} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=C2 model=cap_cmim w=2.4e-6 l=2.4e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l12 lab=outp}
C {lab_pin.sym} 1240 30 0 1 {name=l13 lab=x1p}
T {two units: same plates as C1, so the ratio holds over corners} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=M2 w=1u l=0.13u ng=1 m=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l14 lab=x1p}
C {lab_pin.sym} 1740 0 0 0 {name=l15 lab=code1}
C {lab_pin.sym} 1780 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l17 lab=vss}
T {switch: two of the unit switch} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 0 0 {name=C3 model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 210 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 200 270 0 1 {name=l19 lab=x0n}
T {unit: 0.22 of a coarse step at tt through the load R} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l20 lab=x0n}
C {lab_pin.sym} 700 240 0 0 {name=l21 lab=code0}
C {lab_pin.sym} 740 270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 740 240 0 1 {name=l23 lab=vss}
T {switch: on resistance well under the load R, small off capacitance} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 240 0 0 {name=C4 model=cap_cmim w=2.4e-6 l=2.4e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1240 210 0 1 {name=l24 lab=outn}
C {lab_pin.sym} 1240 270 0 1 {name=l25 lab=x1n}
T {two units: same plates as C1, so the ratio holds over corners} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=M4 w=1u l=0.13u ng=1 m=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l26 lab=x1n}
C {lab_pin.sym} 1740 240 0 0 {name=l27 lab=code1}
C {lab_pin.sym} 1780 270 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1780 240 0 1 {name=l29 lab=vss}
T {switch: two of the unit switch} 1820 280 0 0 0.2 0.2 {}
