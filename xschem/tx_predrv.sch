v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=a}
C {opin.sym} -400 40 0 0 {name=p1 lab=pu_n}
C {opin.sym} -400 80 0 0 {name=p2 lab=pd}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, about 11 fF on the mux output, FO3 into the gates} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {input inverter nmos} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {NOR stack: the driver pmos turns on only after pd is low} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=g1}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {sized so pad rise and fall delays match within 6 ps at tt, ss, ff} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=g1}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {NOR nmos, pulls g1 low to turn the driver pmos off} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=g1}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {NOR nmos on the pd sense input} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=g2}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=s2}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=pu_n}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {NAND stack: the driver nmos turns on only after pu_n is high} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 420 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {NAND stack, 2x for two nmos in series, FO4 into M13/M14} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=g2}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
T {NAND pmos, pulls g2 high to turn the driver nmos off} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=g2}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=pu_n}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vdd}
T {NAND pmos on the pu_n sense input} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M11 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 230 0 1 {name=l42 lab=pu_n}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=g1}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
T {pu_n inverter, FO4 into 160 fF (driver pmos gate 125 fF)} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M12 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=pu_n}
C {lab_pin.sym} 2020 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=g1}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vss}
T {pu_n inverter nmos} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=pd}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=g2}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {pd inverter, FO4 into 90 fF (driver nmos gate 65 fF)} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M14 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=pd}
C {lab_pin.sym} 420 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l55 lab=g2}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {pd inverter nmos} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 lab=pu_n}
C {lab_pin.sym} 800 430 0 1 {name=l58 lab=vss}
T {gate line to the driver pmos fingers} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l59 lab=pd}
C {lab_pin.sym} 1200 430 0 1 {name=l60 lab=vss}
T {gate line to the driver nmos fingers} 1260 340 0 0 0.2 0.2 {}
