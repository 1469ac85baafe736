v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=d0}
C {ipin.sym} -400 40 0 0 {name=p1 lab=d1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 160 0 0 {name=p4 lab=q}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=d0b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {d0 inverter: every node behind the pass gates is driven, so no charge sharing} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=d0b}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {d0 inverter nmos} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=m}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=d0b}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {d0 pass gate, on while ck low} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=d0b}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=m}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {d0 pass gate pmos, 2x for equal rise and fall at m} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=p2}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {d1 latch input, transparent while ck low, half a period to settle} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=p2}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=l}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {latch clocked pmos} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=l}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=ckb}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {latch clocked nmos} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 420 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {latch input nmos} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=lb}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=l}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
T {latch output inverter} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=lb}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=l}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {latch output inverter nmos} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 230 0 1 {name=l42 lab=p3}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=lb}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
T {keeper, holds l while ck high; weak, only leakage to fight} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=p3}
C {lab_pin.sym} 2020 230 0 1 {name=l46 lab=l}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=ckb}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vdd}
T {keeper clocked pmos} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=l}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=n3}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=ck}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {keeper clocked nmos, minimum width} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=n3}
C {lab_pin.sym} 420 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l55 lab=lb}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {keeper nmos, minimum width} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M15 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l58 lab=d1b}
C {lab_pin.sym} 780 400 0 0 {name=l59 lab=lb}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vdd}
T {d1 inverter, same as M1 so even and odd bits match} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=d1b}
C {lab_pin.sym} 1220 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l63 lab=lb}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vss}
T {d1 inverter nmos} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=m}
C {lab_pin.sym} 1620 430 0 1 {name=l66 lab=d1b}
C {lab_pin.sym} 1580 400 0 0 {name=l67 lab=ck}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vss}
T {d1 pass gate, on while ck high} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M18 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=d1b}
C {lab_pin.sym} 2020 430 0 1 {name=l70 lab=m}
C {lab_pin.sym} 1980 400 0 0 {name=l71 lab=ckb}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=vdd}
T {d1 pass gate pmos} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M19 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=m}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {output inverter: under 60 ps at ss into the 11 fF predriver input} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M20 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=q}
C {lab_pin.sym} 420 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l79 lab=m}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vss}
T {output nmos, half the pmos} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l81 lab=q}
C {lab_pin.sym} 800 630 0 1 {name=l82 lab=vss}
T {route to the next stage, about 30 um} 860 540 0 0 0.2 0.2 {}
