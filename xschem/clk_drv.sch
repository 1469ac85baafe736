v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=m}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input: about 3 fF on the converter output} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=m}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {input} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=n0}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {fan-out 3} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=n0}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {fan-out 3} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=n0}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=o1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {odd stage 1} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=n0}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {odd stage 1} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=o2}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {odd stage 2: fan-out 2.3} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M8 l=0.13u w=7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=o2}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=vss}
T {odd stage 2} 240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M9 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=clk_o}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=vdd}
T {odd driver: 21 ps edges into 9 pins and the spine} 540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=clk_o}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 920 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=vss}
T {odd driver} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M11 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=n0}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=e1}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vdd}
T {pass gate: sized to match odd stage 1 within 3 ps} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=e1}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=n0}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=vss}
T {pass gate} 1440 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=e1}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=e2}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {even stage 2: as M7} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M14 l=0.13u w=7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=e2}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=e1}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=vss}
T {even stage 2} 240 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M15 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=e2}
C {lab_pin.sym} 620 630 0 1 {name=l59 lab=clk_e}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=vdd}
T {even driver: as M9} 540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=clk_e}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=e2}
C {lab_pin.sym} 920 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=vss}
T {even driver} 840 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=e1}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=o1}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=vdd}
T {cross-couple: a fifth of stage 1} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l69 lab=o1}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=e1}
C {lab_pin.sym} 1520 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=vss}
T {cross-couple} 1440 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=o1}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=e1}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vdd}
T {cross-couple} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l77 lab=e1}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=o1}
C {lab_pin.sym} 320 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l80 lab=vss}
T {cross-couple} 240 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M21 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=e2}
C {lab_pin.sym} 620 930 0 1 {name=l83 lab=o2}
C {lab_pin.sym} 620 900 0 1 {name=l84 lab=vdd}
T {cross-couple: a fifth of stage 2} 540 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M22 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l85 lab=o2}
C {lab_pin.sym} 880 900 0 0 {name=l86 lab=e2}
C {lab_pin.sym} 920 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l88 lab=vss}
T {cross-couple} 840 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M23 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 1220 930 0 1 {name=l91 lab=e2}
C {lab_pin.sym} 1220 900 0 1 {name=l92 lab=vdd}
T {cross-couple} 1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M24 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l93 lab=e2}
C {lab_pin.sym} 1480 900 0 0 {name=l94 lab=o2}
C {lab_pin.sym} 1520 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l96 lab=vss}
T {cross-couple} 1440 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l97 lab=clk_e}
C {lab_pin.sym} 0 1230 0 1 {name=l98 lab=vss}
T {spine: 150 um of clock wire at 0.2 fF/um} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l99 lab=clk_o}
C {lab_pin.sym} 300 1230 0 1 {name=l100 lab=vss}
T {spine: 150 um of clock wire at 0.2 fF/um} 240 1250 0 0 0.15 0.15 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=a}
C {opin.sym} -400 40 0 0 {name=p1 lab=clk_e}
C {opin.sym} -400 80 0 0 {name=p2 lab=clk_o}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
