v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -80 0 0 {name=p0 lab=inp}
C {ipin.sym} 1100 -80 0 1 {name=p1 lab=inn}
C {opin.sym} 1100 -220 0 0 {name=p2 lab=outp}
C {opin.sym} -300 -220 0 1 {name=p3 lab=outn}
C {ipin.sym} -300 60 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 -360 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 1 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -290 0 0 {name=R1 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {load: 0.55 V swing = 0.2 mA x R, delay = R x node load} -90 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -290 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {load: matched to R1} 720 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=M0 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 60 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 320 -20 0 0 {name=l11 lab=tail}
T {tail: 0.2 mA, same device as the cml_bias replica,} 500 70 0 0 0.15 0.15 {}
T {l=0.5u for output resistance} 500 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -80 0 0 {name=M1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -80 0 1 {name=l18 lab=vss}
T {pair: full steering of 0.2 mA from a 0.55 V input swing} -120 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -80 0 1 {name=M2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -80 0 0 {name=l22 lab=vss}
T {pair: matched to M1} 660 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 -190 0 0 {name=C3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -140 0 1 {name=l28 lab=vss}
T {delay load: sets the coarse step near 55 ps at tt} 860 -125 0 0 0.15 0.15 {}
T {on top of about 10 fF of drawn wiring a side,} 860 -110 0 0 0.15 0.15 {}
T {MIM like the fine units} 860 -95 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -140 -190 0 0 {name=C4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 -140 0 1 {name=l30 lab=vss}
T {delay load: matched to C3} -220 -125 0 0 0.15 0.15 {}
N -300 -360 200 -360 {}
N 200 -360 600 -360 {}
N 200 -360 200 -320 {}
N 600 -360 600 -320 {}
N 200 -260 200 -220 {}
N 200 -220 200 -110 {}
N 200 -220 60 -220 {}
N 60 -220 -140 -220 {}
N -140 -220 -300 -220 {}
N 600 -260 600 -220 {}
N 600 -220 600 -110 {}
N 600 -220 740 -220 {}
N 740 -220 940 -220 {}
N 940 -220 1100 -220 {}
N -140 -160 -140 -140 {}
N 940 -160 940 -140 {}
N -300 -80 160 -80 {}
N 640 -80 1100 -80 {}
N 200 -50 200 -20 {}
N 200 -20 320 -20 {}
N 320 -20 400 -20 {}
N 400 -20 600 -20 {}
N 600 -20 600 -50 {}
N 400 -20 400 30 {}
N -300 60 360 60 {}
N 400 90 400 150 {}
N -300 150 400 150 {}
