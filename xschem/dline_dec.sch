v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=a1}
C {ipin.sym} -300 40 0 0 {name=p1 lab=a0}
C {opin.sym} -300 80 0 0 {name=p2 lab=s0}
C {opin.sym} -300 120 0 0 {name=p3 lab=s1}
C {opin.sym} -300 160 0 0 {name=p4 lab=s2}
C {opin.sym} -300 200 0 0 {name=p5 lab=s3}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=a1b}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=vdd}
T {inverter: drives two NOR inputs} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l12 lab=a1b}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l15 lab=vss}
T {inverter} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l17 lab=a0}
C {lab_pin.sym} 1260 30 0 1 {name=l18 lab=a0b}
C {lab_pin.sym} 1260 0 0 1 {name=l19 lab=vdd}
T {inverter: drives two NOR inputs} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l20 lab=a0b}
C {lab_pin.sym} 1740 0 0 0 {name=l21 lab=a0}
C {lab_pin.sym} 1780 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l23 lab=vss}
T {inverter} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 220 270 0 1 {name=l26 lab=s0m}
C {lab_pin.sym} 220 240 0 1 {name=l27 lab=vdd}
T {NOR pull-up: two in series, twice the inverter width} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l28 lab=s0m}
C {lab_pin.sym} 700 240 0 0 {name=l29 lab=a0}
C {lab_pin.sym} 740 270 0 1 {name=l30 lab=s0}
C {lab_pin.sym} 740 240 0 1 {name=l31 lab=vdd}
T {NOR pull-up} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l32 lab=s0}
C {lab_pin.sym} 1220 240 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 1260 270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1260 240 0 1 {name=l35 lab=vss}
T {NOR pull-down: static select, edge speed not needed} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l36 lab=s0}
C {lab_pin.sym} 1740 240 0 0 {name=l37 lab=a0}
C {lab_pin.sym} 1780 270 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1780 240 0 1 {name=l39 lab=vss}
T {NOR pull-down} 1820 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=l41 lab=a1}
C {lab_pin.sym} 220 510 0 1 {name=l42 lab=s1m}
C {lab_pin.sym} 220 480 0 1 {name=l43 lab=vdd}
T {NOR pull-up: two in series, twice the inverter width} 260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l44 lab=s1m}
C {lab_pin.sym} 700 480 0 0 {name=l45 lab=a0b}
C {lab_pin.sym} 740 510 0 1 {name=l46 lab=s1}
C {lab_pin.sym} 740 480 0 1 {name=l47 lab=vdd}
T {NOR pull-up} 780 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 480 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 1 {name=l48 lab=s1}
C {lab_pin.sym} 1220 480 0 0 {name=l49 lab=a1}
C {lab_pin.sym} 1260 510 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1260 480 0 1 {name=l51 lab=vss}
T {NOR pull-down: static select, edge speed not needed} 1300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 480 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 1 {name=l52 lab=s1}
C {lab_pin.sym} 1740 480 0 0 {name=l53 lab=a0b}
C {lab_pin.sym} 1780 510 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1780 480 0 1 {name=l55 lab=vss}
T {NOR pull-down} 1820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M13 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 180 720 0 0 {name=l57 lab=a1b}
C {lab_pin.sym} 220 750 0 1 {name=l58 lab=s2m}
C {lab_pin.sym} 220 720 0 1 {name=l59 lab=vdd}
T {NOR pull-up: two in series, twice the inverter width} 260 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=M14 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l60 lab=s2m}
C {lab_pin.sym} 700 720 0 0 {name=l61 lab=a0}
C {lab_pin.sym} 740 750 0 1 {name=l62 lab=s2}
C {lab_pin.sym} 740 720 0 1 {name=l63 lab=vdd}
T {NOR pull-up} 780 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 720 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l64 lab=s2}
C {lab_pin.sym} 1220 720 0 0 {name=l65 lab=a1b}
C {lab_pin.sym} 1260 750 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1260 720 0 1 {name=l67 lab=vss}
T {NOR pull-down: static select, edge speed not needed} 1300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 690 0 1 {name=l68 lab=s2}
C {lab_pin.sym} 1740 720 0 0 {name=l69 lab=a0}
C {lab_pin.sym} 1780 750 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1780 720 0 1 {name=l71 lab=vss}
T {NOR pull-down} 1820 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 180 960 0 0 {name=l73 lab=a1b}
C {lab_pin.sym} 220 990 0 1 {name=l74 lab=s3m}
C {lab_pin.sym} 220 960 0 1 {name=l75 lab=vdd}
T {NOR pull-up: two in series, twice the inverter width} 260 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l76 lab=s3m}
C {lab_pin.sym} 700 960 0 0 {name=l77 lab=a0b}
C {lab_pin.sym} 740 990 0 1 {name=l78 lab=s3}
C {lab_pin.sym} 740 960 0 1 {name=l79 lab=vdd}
T {NOR pull-up} 780 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 960 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l80 lab=s3}
C {lab_pin.sym} 1220 960 0 0 {name=l81 lab=a1b}
C {lab_pin.sym} 1260 990 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1260 960 0 1 {name=l83 lab=vss}
T {NOR pull-down: static select, edge speed not needed} 1300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 960 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 930 0 1 {name=l84 lab=s3}
C {lab_pin.sym} 1740 960 0 0 {name=l85 lab=a0b}
C {lab_pin.sym} 1780 990 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1780 960 0 1 {name=l87 lab=vss}
T {NOR pull-down} 1820 1000 0 0 0.2 0.2 {}
