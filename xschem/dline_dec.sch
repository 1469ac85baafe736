v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -50 -120 0 0 {name=p0 lab=a1}
C {ipin.sym} 410 -120 0 0 {name=p1 lab=a0}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 -220 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 150 -220 0 1 {name=l1 lab=vdd}
T {inverter: drives two NOR inputs} 250 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -20 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 -20 0 1 {name=l2 lab=vss}
T {inverter} 250 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 -120 0 1 {name=l3 lab=a1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 -220 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 610 -220 0 1 {name=l4 lab=vdd}
T {inverter: drives two NOR inputs} 710 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 -20 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 -20 0 1 {name=l5 lab=vss}
T {inverter} 710 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 670 -120 0 1 {name=l6 lab=a0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -240 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -240 0 1 {name=l7 lab=vdd}
T {NOR pull-up: two in series,} 1200 -250 0 0 0.15 0.15 {}
T {twice the inverter width} 1200 -235 0 0 0.15 0.15 {}
C {lab_wire.sym} 1100 -185 0 1 {name=l8 lab=s0m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -140 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -140 0 0 {name=l9 lab=a0}
C {lab_pin.sym} 1100 -140 0 1 {name=l10 lab=vdd}
T {NOR pull-up} 1200 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 -50 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -50 0 1 {name=l11 lab=vss}
T {NOR pull-down: static select,} 860 0 0 0 0.15 0.15 {}
T {edge speed not needed} 860 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 -50 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 -50 0 0 {name=l12 lab=a0}
C {lab_pin.sym} 1190 -50 0 1 {name=l13 lab=vss}
T {NOR pull-down} 1200 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 970 -240 0 0 {name=l14 lab=a1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -240 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -240 0 1 {name=l15 lab=vdd}
T {NOR pull-up: two in series,} 1660 -250 0 0 0.15 0.15 {}
T {twice the inverter width} 1660 -235 0 0 0.15 0.15 {}
C {lab_wire.sym} 1560 -185 0 1 {name=l16 lab=s1m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -140 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -140 0 0 {name=l17 lab=a0b}
C {lab_pin.sym} 1560 -140 0 1 {name=l18 lab=vdd}
T {NOR pull-up} 1660 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -50 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -50 0 1 {name=l19 lab=vss}
T {NOR pull-down: static select,} 1320 0 0 0 0.15 0.15 {}
T {edge speed not needed} 1320 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 -50 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 -50 0 0 {name=l20 lab=a0b}
C {lab_pin.sym} 1650 -50 0 1 {name=l21 lab=vss}
T {NOR pull-down} 1660 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1430 -240 0 0 {name=l22 lab=a1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -240 0 0 {name=M13 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -240 0 1 {name=l23 lab=vdd}
T {NOR pull-up: two in series,} 2120 -250 0 0 0.15 0.15 {}
T {twice the inverter width} 2120 -235 0 0 0.15 0.15 {}
C {lab_wire.sym} 2020 -185 0 1 {name=l24 lab=s2m}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -140 0 0 {name=M14 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -140 0 0 {name=l25 lab=a0}
C {lab_pin.sym} 2020 -140 0 1 {name=l26 lab=vdd}
T {NOR pull-up} 2120 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 -50 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 -50 0 1 {name=l27 lab=vss}
T {NOR pull-down: static select,} 1780 0 0 0 0.15 0.15 {}
T {edge speed not needed} 1780 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 -50 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -50 0 0 {name=l28 lab=a0}
C {lab_pin.sym} 2110 -50 0 1 {name=l29 lab=vss}
T {NOR pull-down} 2120 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1890 -240 0 0 {name=l30 lab=a1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -240 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -240 0 1 {name=l31 lab=vdd}
T {NOR pull-up: two in series,} 2580 -250 0 0 0.15 0.15 {}
T {twice the inverter width} 2580 -235 0 0 0.15 0.15 {}
C {lab_wire.sym} 2480 -185 0 1 {name=l32 lab=s3m}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -140 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 -140 0 0 {name=l33 lab=a0b}
C {lab_pin.sym} 2480 -140 0 1 {name=l34 lab=vdd}
T {NOR pull-up} 2580 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 -50 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2390 -50 0 1 {name=l35 lab=vss}
T {NOR pull-down: static select,} 2240 0 0 0 0.15 0.15 {}
T {edge speed not needed} 2240 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -50 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 -50 0 0 {name=l36 lab=a0b}
C {lab_pin.sym} 2570 -50 0 1 {name=l37 lab=vss}
T {NOR pull-down} 2580 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2350 -240 0 0 {name=l38 lab=a1b}
C {opin.sym} 1250 -100 0 0 {name=p2 lab=s0}
C {opin.sym} 1710 -100 0 0 {name=p3 lab=s1}
C {opin.sym} 2170 -100 0 0 {name=p4 lab=s2}
C {opin.sym} 2630 -100 0 0 {name=p5 lab=s3}
C {iopin.sym} -100 -320 0 1 {name=p6 lab=vdd}
C {iopin.sym} -100 80 0 1 {name=p7 lab=vss}
N 150 -320 150 -250 {}
N 110 -220 70 -220 {}
N 70 -220 70 -120 {}
N 70 -120 70 -20 {}
N 70 -20 110 -20 {}
N -50 -120 70 -120 {}
N 150 -190 150 -120 {}
N 150 -120 150 -50 {}
N 150 -120 210 -120 {}
N 150 10 150 80 {}
N 610 -320 610 -250 {}
N 570 -220 530 -220 {}
N 530 -220 530 -120 {}
N 530 -120 530 -20 {}
N 530 -20 570 -20 {}
N 410 -120 530 -120 {}
N 610 -190 610 -120 {}
N 610 -120 610 -50 {}
N 610 -120 670 -120 {}
N 610 10 610 80 {}
N 1100 -320 1100 -270 {}
N 1100 -210 1100 -185 {}
N 1100 -185 1100 -170 {}
N 1100 -110 1100 -100 {}
N 1060 -240 970 -240 {}
N 970 -240 970 -50 {}
N 1010 -100 1100 -100 {}
N 1100 -100 1190 -100 {}
N 1190 -100 1250 -100 {}
N 1010 -80 1010 -100 {}
N 1190 -80 1190 -100 {}
N 1010 -20 1010 80 {}
N 1190 -20 1190 80 {}
N 1560 -320 1560 -270 {}
N 1560 -210 1560 -185 {}
N 1560 -185 1560 -170 {}
N 1560 -110 1560 -100 {}
N 1520 -240 1430 -240 {}
N 1430 -240 1430 -50 {}
N 1470 -100 1560 -100 {}
N 1560 -100 1650 -100 {}
N 1650 -100 1710 -100 {}
N 1470 -80 1470 -100 {}
N 1650 -80 1650 -100 {}
N 1470 -20 1470 80 {}
N 1650 -20 1650 80 {}
N 2020 -320 2020 -270 {}
N 2020 -210 2020 -185 {}
N 2020 -185 2020 -170 {}
N 2020 -110 2020 -100 {}
N 1980 -240 1890 -240 {}
N 1890 -240 1890 -50 {}
N 1930 -100 2020 -100 {}
N 2020 -100 2110 -100 {}
N 2110 -100 2170 -100 {}
N 1930 -80 1930 -100 {}
N 2110 -80 2110 -100 {}
N 1930 -20 1930 80 {}
N 2110 -20 2110 80 {}
N 2480 -320 2480 -270 {}
N 2480 -210 2480 -185 {}
N 2480 -185 2480 -170 {}
N 2480 -110 2480 -100 {}
N 2440 -240 2350 -240 {}
N 2350 -240 2350 -50 {}
N 2390 -100 2480 -100 {}
N 2480 -100 2570 -100 {}
N 2570 -100 2630 -100 {}
N 2390 -80 2390 -100 {}
N 2570 -80 2570 -100 {}
N 2390 -20 2390 80 {}
N 2570 -20 2570 80 {}
N -100 -320 150 -320 {}
N 150 -320 610 -320 {}
N 610 -320 1100 -320 {}
N 1100 -320 1560 -320 {}
N 1560 -320 2020 -320 {}
N 2020 -320 2480 -320 {}
N -100 80 150 80 {}
N 150 80 610 80 {}
N 610 80 1010 80 {}
N 1010 80 1190 80 {}
N 1190 80 1470 80 {}
N 1470 80 1650 80 {}
N 1650 80 1930 80 {}
N 1930 80 2110 80 {}
N 2110 80 2390 80 {}
N 2390 80 2570 80 {}
