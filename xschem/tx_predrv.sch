v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 60 0 0 {name=M3 l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 150 0 0 {name=M4 l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 270 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 270 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 640 0 0 {name=M7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 730 0 0 {name=M8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 150 0 0 {name=M11 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 270 0 0 {name=M12 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 520 0 0 {name=M13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 640 0 0 {name=M14 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 270 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 640 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 20.0 360.0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20.0 480.0 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 80 420 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 500.0 60.0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 500.0 150.0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220.0 270.0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 640.0 270.0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 460 60 0 0 {name=l8 lab=pd}
C {lab_pin.sym} 600 270 0 0 {name=l9 lab=pd}
C {lab_wire.sym} 500 105 0 0 {name=l10 lab=s1}
C {lab_wire.sym} 560 210 0 0 {name=l11 lab=g1}
C {lab_pin.sym} 1260 340 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 940.0 150.0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940.0 270.0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 220.0 520.0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 640.0 520.0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 500.0 640.0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 500.0 730.0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 600 520 0 0 {name=l19 lab=pu_n}
C {lab_pin.sym} 460 640 0 0 {name=l20 lab=pu_n}
C {lab_pin.sym} 1260 460 0 1 {name=l21 lab=vdd}
C {lab_wire.sym} 560 580 0 0 {name=l22 lab=g2}
C {lab_wire.sym} 500 685 0 0 {name=l23 lab=s2}
C {lab_pin.sym} 940.0 520.0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 940.0 640.0 0 1 {name=l25 lab=vss}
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
N 1220 210 1400 210 {}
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
N 1220 580 1400 580 {}
N 1220 580 1220 610 {}
N 1220 670 1220 800 {}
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
C {ipin.sym} -140 420 0 0 {name=p0 lab=a}
C {opin.sym} 1400 210 0 0 {name=p1 lab=pu_n}
C {opin.sym} 1400 580 0 0 {name=p2 lab=pd}
C {iopin.sym} -140 0 0 1 {name=p3 lab=vdd}
C {iopin.sym} -140 800 0 1 {name=p4 lab=vss}
