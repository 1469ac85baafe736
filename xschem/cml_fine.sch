v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -270 0 1 {name=p0 lab=outp}
C {iopin.sym} -200 -310 0 1 {name=p1 lab=outn}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=code1}
C {ipin.sym} -200 20 0 0 {name=p3 lab=code0}
C {iopin.sym} -200 -380 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 -60 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -240 0 0 {name=C1 model=cap_cmim w=3.5e-6 l=2.4e-6 m=1 spiceprefix=X}
T {code0: a little over half of C2, because the first cap} 320 -255 0 0 0.15 0.15 {}
T {switched in moves the sampler clock more than each} 320 -240 0 0 0.15 0.15 {}
T {later one. Wide, not tall,} 320 -225 0 0 0.15 0.15 {}
T {to stay under the mux vdd line} 320 -210 0 0 0.15 0.15 {}
C {lab_wire.sym} 200 -185 0 0 {name=l7 lab=x0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -140 0 0 {name=M1 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -140 0 0 {name=l9 lab=code0}
C {lab_pin.sym} 200 -140 0 1 {name=l11 lab=vss}
T {switch: 1.6 um, because at 1 um its on resistance} 320 -165 0 0 0.15 0.15 {}
T {at ss hid part of the cap, and the line's fine range} 320 -150 0 0 0.15 0.15 {}
T {then grew less at ss than the taps do} 320 -135 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 -240 0 0 {name=C2 model=cap_cmim w=3.4e-6 l=2.4e-6 m=2 spiceprefix=X}
T {code1: two plates of 3.4 x 2.4 um, sized with C1 on} 680 -255 0 0 0.15 0.15 {}
T {clk_e and clk_o, so that the three fine steps and the} 680 -240 0 0 0.15 0.15 {}
T {tap step that follows them come near a quarter tap} 680 -225 0 0 0.15 0.15 {}
C {lab_wire.sym} 560 -185 0 0 {name=l13 lab=x1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -140 0 0 {name=M2 w=1.6u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -140 0 0 {name=l15 lab=code1}
C {lab_pin.sym} 560 -140 0 1 {name=l17 lab=vss}
T {switch: two of the unit switch} 680 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 920 -240 0 0 {name=C3 model=cap_cmim w=3.5e-6 l=2.4e-6 m=1 spiceprefix=X}
T {code0: as C1} 1040 -255 0 0 0.15 0.15 {}
C {lab_wire.sym} 920 -185 0 0 {name=l19 lab=x0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=M3 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -140 0 0 {name=l21 lab=code0}
C {lab_pin.sym} 920 -140 0 1 {name=l23 lab=vss}
T {switch: as M1} 1040 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -240 0 0 {name=C4 model=cap_cmim w=3.4e-6 l=2.4e-6 m=2 spiceprefix=X}
T {code1: as C2} 1400 -255 0 0 0.15 0.15 {}
C {lab_wire.sym} 1280 -185 0 0 {name=l25 lab=x1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -140 0 0 {name=M4 w=1.6u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -140 0 0 {name=l27 lab=code1}
C {lab_pin.sym} 1280 -140 0 1 {name=l29 lab=vss}
T {switch: two of the unit switch} 1400 -165 0 0 0.15 0.15 {}
N 200 -210 200 -185 {}
N 200 -185 200 -170 {}
N 200 -110 200 -60 {}
N 560 -210 560 -185 {}
N 560 -185 560 -170 {}
N 560 -110 560 -60 {}
N 920 -210 920 -185 {}
N 920 -185 920 -170 {}
N 920 -110 920 -60 {}
N 1280 -210 1280 -185 {}
N 1280 -185 1280 -170 {}
N 1280 -110 1280 -60 {}
N -200 -270 200 -270 {}
N 200 -270 560 -270 {}
N -200 -310 920 -310 {}
N 920 -310 1280 -310 {}
N 920 -310 920 -270 {}
N 1280 -310 1280 -270 {}
N -200 -60 200 -60 {}
N 200 -60 560 -60 {}
N 560 -60 920 -60 {}
N 920 -60 1280 -60 {}
