v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} -560 360 2 1 {name=R3 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} -560 80 0 0 {name=R4 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 560 360 2 1 {name=R5 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 560 80 0 0 {name=R6 w=0.5e-6 l=9.5e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=R1 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 200 80 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 430 0 0 {name=M0 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 300 0 0 {name=M1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 1 {name=M2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 230 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -360 230 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -360 260 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 360 260 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -200.0 300.0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l4 lab=vss}
C {lab_wire.sym} 0 385 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 0.0 430.0 0 1 {name=l6 lab=vss}
C {lab_wire.sym} -460 300 0 0 {name=l7 lab=gp}
C {lab_wire.sym} 460 300 0 0 {name=l8 lab=gn}
N -200 50 -200 0 {}
N 200 50 200 0 {}
N -200 110 -200 170 {}
N -200 170 -200 270 {}
N 200 110 200 170 {}
N 200 170 200 270 {}
N -200 170 -360 170 {}
N -360 170 -420 170 {}
N -360 170 -360 200 {}
N 200 170 360 170 {}
N 360 170 420 170 {}
N 360 170 360 200 {}
N -200 330 -200 370 {}
N -200 370 0 370 {}
N 0 370 200 370 {}
N 200 370 200 330 {}
N 0 370 0 385 {}
N 0 385 0 400 {}
N -40 430 -340 430 {}
N 0 460 0 520 {}
N -740 520 0 520 {}
N -560 50 -560 0 {}
N -560 110 -560 300 {}
N -560 300 -460 300 {}
N -460 300 -240 300 {}
N -560 300 -560 330 {}
N -560 390 -560 420 {}
N -560 420 -660 420 {}
N 560 50 560 0 {}
N 560 110 560 300 {}
N 560 300 460 300 {}
N 460 300 240 300 {}
N 560 300 560 330 {}
N 560 390 560 420 {}
N 560 420 660 420 {}
N -740 0 -560 0 {}
N -560 0 -200 0 {}
N -200 0 200 0 {}
N 200 0 560 0 {}
T {load: 0.55 V swing = 0.2 mA
x R, delay = R x node load} -185 120 0 0 0.15 0.15 {}
T {load: matched to R1} 215 120 0 0 0.15 0.15 {}
T {wire: matched to C1} -345 265 0 0 0.15 0.15 {}
T {wire: to the first tap
buffer} 375 265 0 0 0.15 0.15 {}
T {pair: full steering of 0.2
mA from a 0.55 V input swing} -280 375 0 0 0.15 0.15 {}
T {pair: matched to M1} 180 375 0 0 0.15 0.15 {}
T {tail: 0.2 mA, same device as
the cml_bias replica, l=0.5u
for output resistance} 80 405 0 0 0.15 0.15 {}
T {divider: about 5 kohm a
half, pad load 10 kohm, gate
RC under 15 ps} -545 120 0 0 0.15 0.15 {}
T {divider: equal halves put
the gate at 0.6-1.2 V, mean
0.9 V, from a rail-to-rail
pad} -545 455 0 0 0.15 0.15 {}
T {divider: matched to R4} 575 120 0 0 0.15 0.15 {}
T {divider: matched to R3} 575 455 0 0 0.15 0.15 {}
C {ipin.sym} -660 420 0 0 {name=p0 lab=t}
C {ipin.sym} 660 420 0 1 {name=p1 lab=c}
C {opin.sym} 420 170 0 0 {name=p2 lab=outp}
C {opin.sym} -420 170 0 1 {name=p3 lab=outn}
C {ipin.sym} -340 430 0 0 {name=p4 lab=ibias}
C {iopin.sym} -740 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -740 520 0 1 {name=p6 lab=vss}
