v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pair: with the 1:1 mirrors a peak gain of 7.9, under the interface limit of 10} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=x2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {pair: matched to M1} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {tail: the unit CML tail, 0.2 mA from ibias} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {diode load: 0.2 mA at about 0.55 V drop} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {diode load: matched to M4} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {pull-up mirror: 1:1 from M4} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=y}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {mirror to the pull-down side: 1:1 from M5} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=y}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=y}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=vss}
T {diode: takes M7's current} 240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=out}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=vss}
T {pull-down mirror: 1:1 from M8, matches M6's current} 540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M10 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=trim}
C {lab_pin.sym} 920 330 0 1 {name=l39 lab=out}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=vdd}
T {trim: up to 75 uA against the 0.2 mA edges} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=trim}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vss}
T {trim: with M10 no net current near 0.55 V} 1140 350 0 0 0.15 0.15 {}
T {Gain is held at 10 or less before the CMOS inverters, as in the MCML-to-CMOS interface of} -400 -200 0 0 0.25 0.25 {}
T {Current-mode logic (Edgepedia, Chinese edition), Applications, Interfacing with CMOS.} -400 -240 0 0 0.25 0.25 {}
T {trim shifts the output centre by up to 75 uA against the mirrors; at 0.59 V the output} -400 -280 0 0 0.25 0.25 {}
T {sits at 0.605 V with no input, beside clk_drv's 0.617 V input threshold (tt).} -400 -320 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=trim}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {ipin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
