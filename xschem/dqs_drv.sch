v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M1t l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M2t l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 60 0 0 {name=M3t l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 150 0 0 {name=M4t l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 270 0 0 {name=M5t l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 270 0 0 {name=M6t l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 640 0 0 {name=M7t l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 730 0 0 {name=M8t l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M9t l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=M10t l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 150 0 0 {name=M11t l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 270 0 0 {name=M12t l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 520 0 0 {name=M13t l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 640 0 0 {name=M14t l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 270 0 0 {name=C1t model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 640 0 0 {name=C2t model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 210 0 0 {name=MPt l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 580 0 0 {name=MNt l=0.13u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 455 0 0 {name=CWt model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=M1c l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=M2c l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1060 0 0 {name=M3c l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1150 0 0 {name=M4c l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1270 0 0 {name=M5c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1270 0 0 {name=M6c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1640 0 0 {name=M7c l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1730 0 0 {name=M8c l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=M9c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1520 0 0 {name=M10c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1150 0 0 {name=M11c l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1270 0 0 {name=M12c l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1520 0 0 {name=M13c l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1640 0 0 {name=M14c l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 1270 0 0 {name=C1c model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 1640 0 0 {name=C2c model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1210 0 0 {name=MPc l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1580 0 0 {name=MNc l=0.13u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 1455 0 0 {name=CWc model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 20.0 360.0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20.0 480.0 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 80 420 0 0 {name=l3 lab=n1t}
C {lab_pin.sym} 500.0 60.0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 500.0 150.0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220.0 270.0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 640.0 270.0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 460 60 0 0 {name=l8 lab=pd_t}
C {lab_pin.sym} 600 270 0 0 {name=l9 lab=pd_t}
C {lab_wire.sym} 500 105 0 0 {name=l10 lab=s1t}
C {lab_wire.sym} 560 210 0 0 {name=l11 lab=g1t}
C {lab_pin.sym} 1260 340 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 940.0 150.0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940.0 270.0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 220.0 520.0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 640.0 520.0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 500.0 640.0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 500.0 730.0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 600 520 0 0 {name=l19 lab=pu_n_t}
C {lab_pin.sym} 460 640 0 0 {name=l20 lab=pu_n_t}
C {lab_pin.sym} 1260 460 0 1 {name=l21 lab=vdd}
C {lab_wire.sym} 560 580 0 0 {name=l22 lab=g2t}
C {lab_wire.sym} 500 685 0 0 {name=l23 lab=s2t}
C {lab_pin.sym} 940.0 520.0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 940.0 640.0 0 1 {name=l25 lab=vss}
C {lab_wire.sym} 1300 210 0 0 {name=l26 lab=pu_n_t}
C {lab_wire.sym} 1300 580 0 0 {name=l27 lab=pd_t}
C {lab_pin.sym} 1400.0 210.0 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1400.0 580.0 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20.0 1360.0 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 20.0 1480.0 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 80 1420 0 0 {name=l32 lab=n1c}
C {lab_pin.sym} 500.0 1060.0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500.0 1150.0 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 220.0 1270.0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 640.0 1270.0 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 460 1060 0 0 {name=l37 lab=pd_c}
C {lab_pin.sym} 600 1270 0 0 {name=l38 lab=pd_c}
C {lab_wire.sym} 500 1105 0 0 {name=l39 lab=s1c}
C {lab_wire.sym} 560 1210 0 0 {name=l40 lab=g1c}
C {lab_pin.sym} 1260 1340 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 940.0 1150.0 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 940.0 1270.0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220.0 1520.0 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 640.0 1520.0 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 500.0 1640.0 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 500.0 1730.0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 600 1520 0 0 {name=l48 lab=pu_n_c}
C {lab_pin.sym} 460 1640 0 0 {name=l49 lab=pu_n_c}
C {lab_pin.sym} 1260 1460 0 1 {name=l50 lab=vdd}
C {lab_wire.sym} 560 1580 0 0 {name=l51 lab=g2c}
C {lab_wire.sym} 500 1685 0 0 {name=l52 lab=s2c}
C {lab_pin.sym} 940.0 1520.0 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 940.0 1640.0 0 1 {name=l54 lab=vss}
C {lab_wire.sym} 1300 1210 0 0 {name=l55 lab=pu_n_c}
C {lab_wire.sym} 1300 1580 0 0 {name=l56 lab=pd_c}
C {lab_pin.sym} 1400.0 1210.0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1400.0 1580.0 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -140 1000 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -140 1800 0 0 {name=l60 lab=vss}
N -140 420 -40 420 {}
N -20 360 -40 360 {}
N -40 360 -40 420 {}
N -40 420 -40 480 {}
N -40 480 -20 480 {}
N 20 330 20 0 {}
N 20 510 20 800 {}
N 20 390 20 420 {}
N 20 420 20 450 {}
N 20 420 80 420 {}
N 80 420 120 420 {}
N 120 150 120 270 {}
N 120 270 120 420 {}
N 120 420 120 520 {}
N 120 520 120 730 {}
N 500 30 500 0 {}
N 500 90 500 105 {}
N 500 105 500 120 {}
N 500 180 500 210 {}
N 220 240 220 210 {}
N 220 210 500 210 {}
N 500 210 560 210 {}
N 560 210 640 210 {}
N 640 210 880 210 {}
N 640 240 640 210 {}
N 120 150 460 150 {}
N 120 270 180 270 {}
N 220 300 220 340 {}
N 220 340 640 340 {}
N 640 340 940 340 {}
N 940 340 1220 340 {}
N 1220 340 1260 340 {}
N 640 300 640 340 {}
N 900 150 880 150 {}
N 880 150 880 210 {}
N 880 210 880 270 {}
N 880 270 900 270 {}
N 940 120 940 0 {}
N 940 0 500 0 {}
N 500 0 20 0 {}
N 20 0 -140 0 {}
N 940 180 940 210 {}
N 940 210 940 240 {}
N 940 300 940 340 {}
N 940 210 1220 210 {}
N 1220 210 1300 210 {}
N 1300 210 1360 210 {}
N 1220 210 1220 240 {}
N 1220 300 1220 340 {}
N 220 490 220 460 {}
N 220 460 640 460 {}
N 640 460 940 460 {}
N 940 460 1260 460 {}
N 640 490 640 460 {}
N 220 550 220 580 {}
N 220 580 500 580 {}
N 500 580 560 580 {}
N 560 580 640 580 {}
N 640 580 880 580 {}
N 640 550 640 580 {}
N 500 580 500 610 {}
N 500 670 500 685 {}
N 500 685 500 700 {}
N 500 760 500 800 {}
N 120 520 180 520 {}
N 120 730 460 730 {}
N 900 520 880 520 {}
N 880 520 880 580 {}
N 880 580 880 640 {}
N 880 640 900 640 {}
N 940 490 940 460 {}
N 940 550 940 580 {}
N 940 580 940 610 {}
N 940 670 940 800 {}
N -140 800 20 800 {}
N 20 800 500 800 {}
N 500 800 940 800 {}
N 940 800 1220 800 {}
N 940 580 1220 580 {}
N 1220 580 1300 580 {}
N 1300 580 1360 580 {}
N 1220 580 1220 610 {}
N 1220 670 1220 800 {}
N 940 0 1400 0 {}
N 1400 0 1400 180 {}
N 1400 240 1400 395 {}
N 1400 395 1400 550 {}
N 1220 800 1400 800 {}
N 1400 800 1700 800 {}
N 1400 610 1400 800 {}
N 1400 395 1700 395 {}
N 1700 395 1820 395 {}
N 1700 395 1700 425 {}
N 1700 485 1700 800 {}
N -140 1420 -40 1420 {}
N -20 1360 -40 1360 {}
N -40 1360 -40 1420 {}
N -40 1420 -40 1480 {}
N -40 1480 -20 1480 {}
N 20 1330 20 1000 {}
N 20 1510 20 1800 {}
N 20 1390 20 1420 {}
N 20 1420 20 1450 {}
N 20 1420 80 1420 {}
N 80 1420 120 1420 {}
N 120 1150 120 1270 {}
N 120 1270 120 1420 {}
N 120 1420 120 1520 {}
N 120 1520 120 1730 {}
N 500 1030 500 1000 {}
N 500 1090 500 1105 {}
N 500 1105 500 1120 {}
N 500 1180 500 1210 {}
N 220 1240 220 1210 {}
N 220 1210 500 1210 {}
N 500 1210 560 1210 {}
N 560 1210 640 1210 {}
N 640 1210 880 1210 {}
N 640 1240 640 1210 {}
N 120 1150 460 1150 {}
N 120 1270 180 1270 {}
N 220 1300 220 1340 {}
N 220 1340 640 1340 {}
N 640 1340 940 1340 {}
N 940 1340 1220 1340 {}
N 1220 1340 1260 1340 {}
N 640 1300 640 1340 {}
N 900 1150 880 1150 {}
N 880 1150 880 1210 {}
N 880 1210 880 1270 {}
N 880 1270 900 1270 {}
N 940 1120 940 1000 {}
N 940 1000 500 1000 {}
N 500 1000 20 1000 {}
N 20 1000 -140 1000 {}
N 940 1180 940 1210 {}
N 940 1210 940 1240 {}
N 940 1300 940 1340 {}
N 940 1210 1220 1210 {}
N 1220 1210 1300 1210 {}
N 1300 1210 1360 1210 {}
N 1220 1210 1220 1240 {}
N 1220 1300 1220 1340 {}
N 220 1490 220 1460 {}
N 220 1460 640 1460 {}
N 640 1460 940 1460 {}
N 940 1460 1260 1460 {}
N 640 1490 640 1460 {}
N 220 1550 220 1580 {}
N 220 1580 500 1580 {}
N 500 1580 560 1580 {}
N 560 1580 640 1580 {}
N 640 1580 880 1580 {}
N 640 1550 640 1580 {}
N 500 1580 500 1610 {}
N 500 1670 500 1685 {}
N 500 1685 500 1700 {}
N 500 1760 500 1800 {}
N 120 1520 180 1520 {}
N 120 1730 460 1730 {}
N 900 1520 880 1520 {}
N 880 1520 880 1580 {}
N 880 1580 880 1640 {}
N 880 1640 900 1640 {}
N 940 1490 940 1460 {}
N 940 1550 940 1580 {}
N 940 1580 940 1610 {}
N 940 1670 940 1800 {}
N -140 1800 20 1800 {}
N 20 1800 500 1800 {}
N 500 1800 940 1800 {}
N 940 1800 1220 1800 {}
N 940 1580 1220 1580 {}
N 1220 1580 1300 1580 {}
N 1300 1580 1360 1580 {}
N 1220 1580 1220 1610 {}
N 1220 1670 1220 1800 {}
N 940 1000 1400 1000 {}
N 1400 1000 1400 1180 {}
N 1400 1240 1400 1395 {}
N 1400 1395 1400 1550 {}
N 1220 1800 1400 1800 {}
N 1400 1800 1700 1800 {}
N 1400 1610 1400 1800 {}
N 1400 1395 1700 1395 {}
N 1700 1395 1820 1395 {}
N 1700 1395 1700 1425 {}
N 1700 1485 1700 1800 {}
T {input inverter, about 11 fF on
the mux output, FO3 into the
gates} -120 230 0 0 0.15 0.15 {}
T {input inverter nmos} -120 560 0 0 0.15 0.15 {}
T {NOR stack: the driver pmos
turns on only after pd is
low} 580 35 0 0 0.15 0.15 {}
T {sized so pad rise and fall
delays match within 6 ps at
tt, ss, ff} 580 125 0 0 0.15 0.15 {}
T {NOR nmos, pulls g1 low to
turn the driver pmos off} 300 245 0 0 0.15 0.15 {}
T {NOR nmos on the pd sense
input} 720 245 0 0 0.15 0.15 {}
T {pu_n inverter, FO4 into 160
fF (driver pmos gate 125 fF)} 1020 125 0 0 0.15 0.15 {}
T {pu_n inverter nmos} 1020 245 0 0 0.15 0.15 {}
T {gate line to the driver pmos
fingers} 1235 310 0 0 0.15 0.15 {}
T {NAND pmos, pulls g2 high to
turn the driver nmos off} 300 495 0 0 0.15 0.15 {}
T {NAND pmos on the pu_n sense
input} 720 495 0 0 0.15 0.15 {}
T {NAND stack: the driver nmos
turns on only after pu_n is
high} 580 615 0 0 0.15 0.15 {}
T {NAND stack, 2x for two nmos
in series, FO4 into M13/M14} 580 705 0 0 0.15 0.15 {}
T {pd inverter, FO4 into 90 fF
(driver nmos gate 65 fF)} 1020 495 0 0 0.15 0.15 {}
T {pd inverter nmos} 1020 615 0 0 0.15 0.15 {}
T {gate line to the driver nmos
fingers} 1235 680 0 0 0.15 0.15 {}
T {40 ohm to vdd at pad =
vdd/2, tt} 1480 185 0 0 0.15 0.15 {}
T {40 ohm to vss at pad =
vdd/2, tt} 1480 555 0 0 0.15 0.15 {}
T {driver output route to the
pad, about 150 um wide metal} 1715 495 0 0 0.15 0.15 {}
T {input inverter, about 11 fF on
the mux output, FO3 into the
gates} -120 1230 0 0 0.15 0.15 {}
T {input inverter nmos} -120 1560 0 0 0.15 0.15 {}
T {NOR stack: the driver pmos
turns on only after pd is
low} 580 1035 0 0 0.15 0.15 {}
T {sized so pad rise and fall
delays match within 6 ps at
tt, ss, ff} 580 1125 0 0 0.15 0.15 {}
T {NOR nmos, pulls g1 low to
turn the driver pmos off} 300 1245 0 0 0.15 0.15 {}
T {NOR nmos on the pd sense
input} 720 1245 0 0 0.15 0.15 {}
T {pu_n inverter, FO4 into 160
fF (driver pmos gate 125 fF)} 1020 1125 0 0 0.15 0.15 {}
T {pu_n inverter nmos} 1020 1245 0 0 0.15 0.15 {}
T {gate line to the driver pmos
fingers} 1235 1310 0 0 0.15 0.15 {}
T {NAND pmos, pulls g2 high to
turn the driver nmos off} 300 1495 0 0 0.15 0.15 {}
T {NAND pmos on the pu_n sense
input} 720 1495 0 0 0.15 0.15 {}
T {NAND stack: the driver nmos
turns on only after pu_n is
high} 580 1615 0 0 0.15 0.15 {}
T {NAND stack, 2x for two nmos
in series, FO4 into M13/M14} 580 1705 0 0 0.15 0.15 {}
T {pd inverter, FO4 into 90 fF
(driver nmos gate 65 fF)} 1020 1495 0 0 0.15 0.15 {}
T {pd inverter nmos} 1020 1615 0 0 0.15 0.15 {}
T {gate line to the driver nmos
fingers} 1235 1680 0 0 0.15 0.15 {}
T {40 ohm to vdd at pad =
vdd/2, tt} 1480 1185 0 0 0.15 0.15 {}
T {40 ohm to vss at pad =
vdd/2, tt} 1480 1555 0 0 0.15 0.15 {}
T {driver output route to the
pad, about 150 um wide metal} 1715 1495 0 0 0.15 0.15 {}
C {ipin.sym} -140 420 0 0 {name=p0 lab=d_t}
C {ipin.sym} -140 1420 0 0 {name=p1 lab=d_c}
C {iopin.sym} 1820 395 0 0 {name=p2 lab=t}
C {iopin.sym} 1820 1395 0 0 {name=p3 lab=c}
C {iopin.sym} -140 0 0 1 {name=p4 lab=vdd}
C {iopin.sym} -140 800 0 1 {name=p5 lab=vss}
