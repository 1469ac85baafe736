v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=d_t}
C {ipin.sym} -400 40 0 0 {name=p1 lab=d_c}
C {iopin.sym} -400 80 0 0 {name=p2 lab=t}
C {iopin.sym} -400 120 0 0 {name=p3 lab=c}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1t l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=n1t}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=d_t}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, about 11 fF on the mux output, FO3 into the gates} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2t l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=n1t}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=d_t}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {input inverter nmos} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3t l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=s1t}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=pd_t}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {NOR stack: the driver pmos turns on only after pd is low} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4t l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=s1t}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=g1t}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=n1t}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {sized so pad rise and fall delays match within 6 ps at tt, ss, ff} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5t l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=g1t}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=n1t}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {NOR nmos, pulls g1 low to turn the driver pmos off} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6t l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=g1t}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=pd_t}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {NOR nmos on the pd sense input} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7t l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=g2t}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=s2t}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=pu_n_t}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {NAND stack: the driver nmos turns on only after pu_n is high} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8t l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=s2t}
C {lab_pin.sym} 420 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=n1t}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {NAND stack, 2x for two nmos in series, FO4 into M13/M14} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M9t l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=g2t}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=n1t}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
T {NAND pmos, pulls g2 high to turn the driver nmos off} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M10t l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=g2t}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=pu_n_t}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vdd}
T {NAND pmos on the pu_n sense input} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M11t l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 230 0 1 {name=l42 lab=pu_n_t}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=g1t}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
T {pu_n inverter, FO4 into 160 fF (driver pmos gate 125 fF)} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M12t l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=pu_n_t}
C {lab_pin.sym} 2020 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=g1t}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vss}
T {pu_n inverter nmos} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13t l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=pd_t}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=g2t}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {pd inverter, FO4 into 90 fF (driver nmos gate 65 fF)} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M14t l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=pd_t}
C {lab_pin.sym} 420 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l55 lab=g2t}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {pd inverter nmos} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C1t model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 lab=pu_n_t}
C {lab_pin.sym} 800 430 0 1 {name=l58 lab=vss}
T {gate line to the driver pmos fingers} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C2t model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l59 lab=pd_t}
C {lab_pin.sym} 1200 430 0 1 {name=l60 lab=vss}
T {gate line to the driver nmos fingers} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPt l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l62 lab=t}
C {lab_pin.sym} 1580 400 0 0 {name=l63 lab=pu_n_t}
C {lab_pin.sym} 1620 400 0 1 {name=l64 lab=vdd}
T {40 ohm to vdd at pad = vdd/2, tt} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNt l=0.13u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l65 lab=t}
C {lab_pin.sym} 2020 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l67 lab=pd_t}
C {lab_pin.sym} 2020 400 0 1 {name=l68 lab=vss}
T {40 ohm to vss at pad = vdd/2, tt} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWt model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l69 lab=t}
C {lab_pin.sym} 0 630 0 1 {name=l70 lab=vss}
T {driver output route to the pad, about 150 um wide metal} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M1c l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l72 lab=n1c}
C {lab_pin.sym} 380 600 0 0 {name=l73 lab=d_c}
C {lab_pin.sym} 420 600 0 1 {name=l74 lab=vdd}
T {input inverter, about 11 fF on the mux output, FO3 into the gates} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M2c l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l75 lab=n1c}
C {lab_pin.sym} 820 630 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l77 lab=d_c}
C {lab_pin.sym} 820 600 0 1 {name=l78 lab=vss}
T {input inverter nmos} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M3c l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l80 lab=s1c}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=pd_c}
C {lab_pin.sym} 1220 600 0 1 {name=l82 lab=vdd}
T {NOR stack: the driver pmos turns on only after pd is low} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M4c l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l83 lab=s1c}
C {lab_pin.sym} 1620 630 0 1 {name=l84 lab=g1c}
C {lab_pin.sym} 1580 600 0 0 {name=l85 lab=n1c}
C {lab_pin.sym} 1620 600 0 1 {name=l86 lab=vdd}
T {sized so pad rise and fall delays match within 6 ps at tt, ss, ff} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M5c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l87 lab=g1c}
C {lab_pin.sym} 2020 630 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l89 lab=n1c}
C {lab_pin.sym} 2020 600 0 1 {name=l90 lab=vss}
T {NOR nmos, pulls g1 low to turn the driver pmos off} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l91 lab=g1c}
C {lab_pin.sym} 20 830 0 1 {name=l92 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l93 lab=pd_c}
C {lab_pin.sym} 20 800 0 1 {name=l94 lab=vss}
T {NOR nmos on the pd sense input} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M7c l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l95 lab=g2c}
C {lab_pin.sym} 420 830 0 1 {name=l96 lab=s2c}
C {lab_pin.sym} 380 800 0 0 {name=l97 lab=pu_n_c}
C {lab_pin.sym} 420 800 0 1 {name=l98 lab=vss}
T {NAND stack: the driver nmos turns on only after pu_n is high} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M8c l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l99 lab=s2c}
C {lab_pin.sym} 820 830 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l101 lab=n1c}
C {lab_pin.sym} 820 800 0 1 {name=l102 lab=vss}
T {NAND stack, 2x for two nmos in series, FO4 into M13/M14} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M9c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 830 0 1 {name=l104 lab=g2c}
C {lab_pin.sym} 1180 800 0 0 {name=l105 lab=n1c}
C {lab_pin.sym} 1220 800 0 1 {name=l106 lab=vdd}
T {NAND pmos, pulls g2 high to turn the driver nmos off} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M10c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 830 0 1 {name=l108 lab=g2c}
C {lab_pin.sym} 1580 800 0 0 {name=l109 lab=pu_n_c}
C {lab_pin.sym} 1620 800 0 1 {name=l110 lab=vdd}
T {NAND pmos on the pu_n sense input} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M11c l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 830 0 1 {name=l112 lab=pu_n_c}
C {lab_pin.sym} 1980 800 0 0 {name=l113 lab=g1c}
C {lab_pin.sym} 2020 800 0 1 {name=l114 lab=vdd}
T {pu_n inverter, FO4 into 160 fF (driver pmos gate 125 fF)} 2060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M12c l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=pu_n_c}
C {lab_pin.sym} 20 1030 0 1 {name=l116 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l117 lab=g1c}
C {lab_pin.sym} 20 1000 0 1 {name=l118 lab=vss}
T {pu_n inverter nmos} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M13c l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 420 1030 0 1 {name=l120 lab=pd_c}
C {lab_pin.sym} 380 1000 0 0 {name=l121 lab=g2c}
C {lab_pin.sym} 420 1000 0 1 {name=l122 lab=vdd}
T {pd inverter, FO4 into 90 fF (driver nmos gate 65 fF)} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M14c l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l123 lab=pd_c}
C {lab_pin.sym} 820 1030 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l125 lab=g2c}
C {lab_pin.sym} 820 1000 0 1 {name=l126 lab=vss}
T {pd inverter nmos} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C1c model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l127 lab=pu_n_c}
C {lab_pin.sym} 1200 1030 0 1 {name=l128 lab=vss}
T {gate line to the driver pmos fingers} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=C2c model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l129 lab=pd_c}
C {lab_pin.sym} 1600 1030 0 1 {name=l130 lab=vss}
T {gate line to the driver nmos fingers} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPc l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2020 1030 0 1 {name=l132 lab=c}
C {lab_pin.sym} 1980 1000 0 0 {name=l133 lab=pu_n_c}
C {lab_pin.sym} 2020 1000 0 1 {name=l134 lab=vdd}
T {40 ohm to vdd at pad = vdd/2, tt} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNc l=0.13u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l135 lab=c}
C {lab_pin.sym} 20 1230 0 1 {name=l136 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l137 lab=pd_c}
C {lab_pin.sym} 20 1200 0 1 {name=l138 lab=vss}
T {40 ohm to vss at pad = vdd/2, tt} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CWc model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l139 lab=c}
C {lab_pin.sym} 400 1230 0 1 {name=l140 lab=vss}
T {driver output route to the pad, about 150 um wide metal} 460 1140 0 0 0.2 0.2 {}
