v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=clk_e}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=e1}
T {filter: 8 kohm, with C1 a 0.4 ns pole} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=e1}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vss}
T {filter: about 55 fF} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=e1}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=ve}
T {filter: second pole, so the OTA sees little 1 GHz ripple} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=ve}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=vss}
T {filter} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=clk_o}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=o1}
T {filter: as R1} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=o1}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=vss}
T {filter} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 0 330 0 1 {name=l14 lab=vo}
T {filter: as R2} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l15 lab=vo}
C {lab_pin.sym} 300 330 0 1 {name=l16 lab=vss}
T {filter} 240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l17 lab=x}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=ve}
C {lab_pin.sym} 620 330 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=vss}
T {pair: long and narrow, linear over the filter ripple} 540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l21 lab=trim}
C {lab_pin.sym} 880 300 0 0 {name=l22 lab=vo}
C {lab_pin.sym} 920 330 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 920 300 0 1 {name=l24 lab=vss}
T {pair: matched to M1} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M3 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=x}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=x}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=vdd}
T {mirror load: x sits at the trim level, so no systematic offset} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M4 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=trim}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=vdd}
T {mirror load} 1440 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R5 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=vss}
T {tail: about 35 uA, trim slews 0.1 V/ns} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C5 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l35 lab=trim}
C {lab_pin.sym} 300 630 0 1 {name=l36 lab=vss}
T {integrator: settles from a cold start in about 20 ns with little overshoot} 240 650 0 0 0.15 0.15 {}
T {trim rises while clk_e's average exceeds clk_o's, which lowers cml_d2s's output centre.} -400 -200 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=clk_e}
C {ipin.sym} -400 40 0 0 {name=p1 lab=clk_o}
C {opin.sym} -400 80 0 0 {name=p2 lab=trim}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
