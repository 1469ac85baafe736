v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 340 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 460 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 340 0 0 {name=M3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 460 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 150 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 270 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 150 0 0 {name=M7 l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 270 0 0 {name=M8 l=0.13u w=7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 150 0 0 {name=M9 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 270 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 580 0 0 {name=M11 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 580 2 1 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 520 0 0 {name=M13 l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 640 0 0 {name=M14 l=0.13u w=7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 520 0 0 {name=M15 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 640 0 0 {name=M16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 150 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 270 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 520 0 0 {name=M19 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 640 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 150 0 0 {name=M21 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 270 0 0 {name=M22 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 520 0 0 {name=M23 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 640 0 0 {name=M24 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1960 640 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1960 270 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0.0 340.0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0.0 460.0 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 80 400 0 0 {name=l3 lab=m}
C {lab_pin.sym} 240.0 340.0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 240.0 460.0 0 1 {name=l5 lab=vss}
C {lab_wire.sym} 360 300 0 0 {name=l6 lab=n0}
C {lab_pin.sym} 480.0 150.0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 480.0 270.0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 780.0 150.0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780.0 270.0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 740 150 0 0 {name=l11 lab=e1}
C {lab_pin.sym} 740 270 0 0 {name=l12 lab=e1}
C {lab_wire.sym} 540 210 0 0 {name=l13 lab=o1}
C {lab_pin.sym} 1080.0 150.0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1080.0 270.0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1380.0 150.0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1380.0 270.0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1340 150 0 0 {name=l18 lab=e2}
C {lab_pin.sym} 1340 270 0 0 {name=l19 lab=e2}
C {lab_wire.sym} 1140 210 0 0 {name=l20 lab=o2}
C {lab_pin.sym} 1680.0 150.0 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1680.0 270.0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2000 340 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 460.0 580.0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 620.0 580.0 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 580 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 580 580 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 780.0 520.0 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 780.0 640.0 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 740 640 0 0 {name=l31 lab=o1}
C {lab_wire.sym} 700 615 0 0 {name=l32 lab=e1}
C {lab_pin.sym} 1080.0 520.0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1080.0 640.0 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1380.0 520.0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1380.0 640.0 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1340 520 0 0 {name=l37 lab=o2}
C {lab_pin.sym} 1340 640 0 0 {name=l38 lab=o2}
C {lab_wire.sym} 1140 580 0 0 {name=l39 lab=e2}
C {lab_pin.sym} 1680.0 520.0 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1680.0 640.0 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2000 460 0 1 {name=l42 lab=vdd}
N -40 340 -60 340 {}
N -60 340 -60 400 {}
N -60 400 -60 460 {}
N -60 460 -40 460 {}
N -160 400 -60 400 {}
N 0 370 0 400 {}
N 0 400 0 430 {}
N 0 310 0 0 {}
N 0 490 0 800 {}
N 0 400 80 400 {}
N 80 400 180 400 {}
N 200 340 180 340 {}
N 180 340 180 400 {}
N 180 400 180 460 {}
N 180 460 200 460 {}
N 240 370 240 400 {}
N 240 400 240 430 {}
N 240 310 240 0 {}
N 240 490 240 800 {}
N 240 400 360 400 {}
N 360 210 360 300 {}
N 360 300 360 400 {}
N 360 400 360 510 {}
N 360 210 420 210 {}
N 480 180 480 210 {}
N 480 210 480 240 {}
N 440 150 420 150 {}
N 420 150 420 210 {}
N 420 210 420 270 {}
N 420 270 440 270 {}
N 480 120 480 0 {}
N 480 300 480 340 {}
N 780 180 780 210 {}
N 780 210 780 240 {}
N 780 120 780 0 {}
N 780 300 780 340 {}
N 480 210 540 210 {}
N 540 210 780 210 {}
N 780 210 1020 210 {}
N 1080 180 1080 210 {}
N 1080 210 1080 240 {}
N 1040 150 1020 150 {}
N 1020 150 1020 210 {}
N 1020 210 1020 270 {}
N 1020 270 1040 270 {}
N 1080 120 1080 0 {}
N 1080 300 1080 340 {}
N 1380 180 1380 210 {}
N 1380 210 1380 240 {}
N 1380 120 1380 0 {}
N 1380 300 1380 340 {}
N 1080 210 1140 210 {}
N 1140 210 1380 210 {}
N 1380 210 1620 210 {}
N 1680 180 1680 210 {}
N 1680 210 1680 240 {}
N 1640 150 1620 150 {}
N 1620 150 1620 210 {}
N 1620 210 1620 270 {}
N 1620 270 1640 270 {}
N 1680 120 1680 0 {}
N 1680 300 1680 340 {}
N 1680 210 1960 210 {}
N 1960 210 2120 210 {}
N 1960 210 1960 240 {}
N 1960 300 1960 340 {}
N -160 0 0 0 {}
N 0 0 240 0 {}
N 240 0 480 0 {}
N 480 0 780 0 {}
N 780 0 1080 0 {}
N 1080 0 1380 0 {}
N 1380 0 1680 0 {}
N 480 340 780 340 {}
N 780 340 1080 340 {}
N 1080 340 1380 340 {}
N 1380 340 1680 340 {}
N 1680 340 1960 340 {}
N 1960 340 2000 340 {}
N 360 510 460 510 {}
N 460 510 620 510 {}
N 620 510 620 550 {}
N 460 550 460 510 {}
N 460 610 460 650 {}
N 460 650 620 650 {}
N 620 610 620 650 {}
N 620 650 700 650 {}
N 700 650 700 615 {}
N 700 615 700 580 {}
N 780 550 780 580 {}
N 780 580 780 610 {}
N 780 490 780 460 {}
N 780 670 780 800 {}
N 700 580 780 580 {}
N 780 580 1020 580 {}
N 1080 550 1080 580 {}
N 1080 580 1080 610 {}
N 1040 520 1020 520 {}
N 1020 520 1020 580 {}
N 1020 580 1020 640 {}
N 1020 640 1040 640 {}
N 1080 490 1080 460 {}
N 1080 670 1080 800 {}
N 1380 550 1380 580 {}
N 1380 580 1380 610 {}
N 1380 490 1380 460 {}
N 1380 670 1380 800 {}
N 1080 580 1140 580 {}
N 1140 580 1380 580 {}
N 1380 580 1620 580 {}
N 1680 550 1680 580 {}
N 1680 580 1680 610 {}
N 1640 520 1620 520 {}
N 1620 520 1620 580 {}
N 1620 580 1620 640 {}
N 1620 640 1640 640 {}
N 1680 490 1680 460 {}
N 1680 670 1680 800 {}
N 1680 580 1960 580 {}
N 1960 580 2120 580 {}
N 1960 580 1960 610 {}
N 1960 670 1960 800 {}
N 780 460 1080 460 {}
N 1080 460 1380 460 {}
N 1380 460 1680 460 {}
N 1680 460 2000 460 {}
N -160 800 0 800 {}
N 0 800 240 800 {}
N 240 800 780 800 {}
N 780 800 1080 800 {}
N 1080 800 1380 800 {}
N 1380 800 1680 800 {}
N 1680 800 1960 800 {}
T {input: about 3 fF on the
converter output} -80 220 0 0 0.15 0.15 {}
T {input} -80 540 0 0 0.15 0.15 {}
T {fan-out 3} 200 220 0 0 0.15 0.15 {}
T {fan-out 3} 200 540 0 0 0.15 0.15 {}
T {odd stage 1} 560 125 0 0 0.15 0.15 {}
T {odd stage 1} 560 245 0 0 0.15 0.15 {}
T {cross-couple: a fifth of
stage 1} 860 125 0 0 0.15 0.15 {}
T {cross-couple} 860 245 0 0 0.15 0.15 {}
T {odd stage 2: fan-out 2.3} 1160 125 0 0 0.15 0.15 {}
T {odd stage 2} 1160 245 0 0 0.15 0.15 {}
T {cross-couple: a fifth of
stage 2} 1460 125 0 0 0.15 0.15 {}
T {cross-couple} 1460 245 0 0 0.15 0.15 {}
T {odd driver: 21 ps edges into
9 pins and the spine} 1760 125 0 0 0.15 0.15 {}
T {odd driver} 1760 245 0 0 0.15 0.15 {}
T {spine: 150 um of clock wire
at 0.2 fF/um} 1975 310 0 0 0.15 0.15 {}
T {pass gate: sized to match
odd stage 1 within 3 ps} 400 455 0 0 0.15 0.15 {}
T {pass gate} 560 665 0 0 0.15 0.15 {}
T {cross-couple} 860 495 0 0 0.15 0.15 {}
T {cross-couple} 860 615 0 0 0.15 0.15 {}
T {even stage 2: as M7} 1160 495 0 0 0.15 0.15 {}
T {even stage 2} 1160 615 0 0 0.15 0.15 {}
T {cross-couple} 1460 495 0 0 0.15 0.15 {}
T {cross-couple} 1460 615 0 0 0.15 0.15 {}
T {even driver: as M9} 1760 495 0 0 0.15 0.15 {}
T {even driver} 1760 615 0 0 0.15 0.15 {}
T {spine: 150 um of clock wire
at 0.2 fF/um} 1975 680 0 0 0.15 0.15 {}
C {ipin.sym} -160 400 0 0 {name=p0 lab=a}
C {opin.sym} 2120 580 0 0 {name=p1 lab=clk_e}
C {opin.sym} 2120 210 0 0 {name=p2 lab=clk_o}
C {iopin.sym} -160 0 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 800 0 1 {name=p4 lab=vss}
