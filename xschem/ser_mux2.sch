v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 150 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 270 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 270 2 1 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 270 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 500 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 590 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 710 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 800 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 590 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 710 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 500 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 590 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 710 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 590 0 0 {name=M15 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 710 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 710 2 1 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 710 0 0 {name=M18 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 490 0 0 {name=M19 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 610 0 0 {name=M20 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 610 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100.0 150.0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 1100.0 270.0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1100 340 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 1180 210 0 0 {name=l4 lab=d0b}
C {lab_pin.sym} 1400.0 270.0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1580.0 270.0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1360 270 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 1540 270 0 0 {name=l8 lab=ckb}
C {lab_pin.sym} 200.0 500.0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 200.0 590.0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 160 590 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 200.0 710.0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 160 710 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 200.0 800.0 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 200 545 0 0 {name=l15 lab=p2}
C {lab_wire.sym} 200 755 0 0 {name=l16 lab=n2}
C {lab_pin.sym} 500.0 500.0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 460 500 0 0 {name=l18 lab=lb}
C {lab_pin.sym} 500.0 590.0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 460 590 0 0 {name=l20 lab=ckb}
C {lab_pin.sym} 500.0 710.0 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 460 710 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 500.0 800.0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 460 800 0 0 {name=l24 lab=lb}
C {lab_wire.sym} 500 545 0 0 {name=l25 lab=p3}
C {lab_wire.sym} 500 755 0 0 {name=l26 lab=n3}
C {lab_wire.sym} 260 650 0 0 {name=l27 lab=l}
C {lab_pin.sym} 800.0 590.0 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 800.0 710.0 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1100.0 590.0 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1100.0 710.0 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 860 650 0 0 {name=l32 lab=lb}
C {lab_wire.sym} 1180 650 0 0 {name=l33 lab=d1b}
C {lab_pin.sym} 1400.0 710.0 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1580.0 710.0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1360 710 0 0 {name=l36 lab=ckb}
C {lab_pin.sym} 1540 710 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 160 440 0 0 {name=l38 lab=vdd}
C {lab_wire.sym} 1680 450 0 0 {name=l39 lab=m}
C {lab_pin.sym} 1840.0 490.0 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1840.0 610.0 0 1 {name=l41 lab=vss}
N 1100 180 1100 210 {}
N 1100 210 1100 240 {}
N 1060 150 1040 150 {}
N 1040 150 1040 210 {}
N 1040 210 1040 270 {}
N 1040 270 1060 270 {}
N 1100 120 1100 0 {}
N 1100 300 1100 340 {}
N 0 210 1040 210 {}
N 1100 210 1180 210 {}
N 1180 210 1400 210 {}
N 1400 210 1580 210 {}
N 1400 240 1400 210 {}
N 1580 240 1580 210 {}
N 1400 300 1400 330 {}
N 1400 330 1580 330 {}
N 1580 330 1680 330 {}
N 1580 300 1580 330 {}
N 200 470 200 440 {}
N 200 530 200 545 {}
N 200 545 200 560 {}
N 200 620 200 650 {}
N 200 650 200 680 {}
N 200 740 200 755 {}
N 200 755 200 770 {}
N 200 830 200 870 {}
N 160 500 120 500 {}
N 120 500 120 650 {}
N 120 650 120 800 {}
N 120 800 160 800 {}
N 0 650 120 650 {}
N 500 470 500 440 {}
N 500 530 500 545 {}
N 500 545 500 560 {}
N 500 620 500 650 {}
N 500 650 500 680 {}
N 500 740 500 755 {}
N 500 755 500 770 {}
N 500 830 500 870 {}
N 200 650 260 650 {}
N 260 650 500 650 {}
N 500 650 740 650 {}
N 800 620 800 650 {}
N 800 650 800 680 {}
N 760 590 740 590 {}
N 740 590 740 650 {}
N 740 650 740 710 {}
N 740 710 760 710 {}
N 800 560 800 440 {}
N 800 740 800 870 {}
N 1100 620 1100 650 {}
N 1100 650 1100 680 {}
N 1060 590 1040 590 {}
N 1040 590 1040 650 {}
N 1040 650 1040 710 {}
N 1040 710 1060 710 {}
N 1100 560 1100 440 {}
N 1100 740 1100 870 {}
N 800 650 860 650 {}
N 860 650 1040 650 {}
N 1100 650 1180 650 {}
N 1180 650 1400 650 {}
N 1400 650 1580 650 {}
N 1400 680 1400 650 {}
N 1580 680 1580 650 {}
N 1400 740 1400 770 {}
N 1400 770 1580 770 {}
N 1580 770 1680 770 {}
N 1580 740 1580 770 {}
N 160 440 200 440 {}
N 200 440 500 440 {}
N 500 440 800 440 {}
N 800 440 1100 440 {}
N 1680 330 1680 450 {}
N 1680 450 1680 550 {}
N 1680 550 1680 770 {}
N 1840 520 1840 550 {}
N 1840 550 1840 580 {}
N 1800 490 1780 490 {}
N 1780 490 1780 550 {}
N 1780 550 1780 610 {}
N 1780 610 1800 610 {}
N 1840 460 1840 0 {}
N 1840 640 1840 870 {}
N 1680 550 1780 550 {}
N 1840 550 2100 550 {}
N 2100 550 2220 550 {}
N 2100 550 2100 580 {}
N 2100 640 2100 870 {}
N 0 0 1100 0 {}
N 1100 0 1840 0 {}
N 0 870 200 870 {}
N 200 870 500 870 {}
N 500 870 800 870 {}
N 800 870 1100 870 {}
N 1100 870 1840 870 {}
N 1840 870 2100 870 {}
T {d0 inverter: every node
behind the pass gates is
driven, so no charge sharing} 1180 125 0 0 0.15 0.15 {}
T {d0 inverter nmos} 1180 245 0 0 0.15 0.15 {}
T {d0 pass gate pmos, 2x for
equal rise and fall at m} 1320 150 0 0 0.15 0.15 {}
T {d0 pass gate, on while ck
low} 1520 360 0 0 0.15 0.15 {}
T {d1 latch input, transparent
while ck low, half a period
to settle} 280 475 0 0 0.15 0.15 {}
T {latch clocked pmos} 280 565 0 0 0.15 0.15 {}
T {latch clocked nmos} 280 685 0 0 0.15 0.15 {}
T {latch input nmos} 280 775 0 0 0.15 0.15 {}
T {keeper, holds l while ck
high; weak, only leakage to
fight} 580 475 0 0 0.15 0.15 {}
T {keeper clocked pmos} 580 565 0 0 0.15 0.15 {}
T {keeper clocked nmos, minimum
width} 580 685 0 0 0.15 0.15 {}
T {keeper nmos, minimum width} 580 775 0 0 0.15 0.15 {}
T {latch output inverter} 880 565 0 0 0.15 0.15 {}
T {latch output inverter nmos} 880 685 0 0 0.15 0.15 {}
T {d1 inverter, same as M1 so
even and odd bits match} 1180 565 0 0 0.15 0.15 {}
T {d1 inverter nmos} 1180 685 0 0 0.15 0.15 {}
T {d1 pass gate pmos} 1320 805 0 0 0.15 0.15 {}
T {d1 pass gate, on while ck
high} 1520 615 0 0 0.15 0.15 {}
T {output inverter: under 60 ps
at ss into the 11 fF
predriver input} 1920 465 0 0 0.15 0.15 {}
T {output nmos, half the pmos} 1920 585 0 0 0.15 0.15 {}
T {route to the next stage,
about 30 um} 2115 650 0 0 0.15 0.15 {}
C {ipin.sym} 0 210 0 0 {name=p0 lab=d0}
C {ipin.sym} 0 650 0 0 {name=p1 lab=d1}
C {ipin.sym} 0 300 0 0 {name=p2 lab=ck}
C {ipin.sym} 0 340 0 0 {name=p3 lab=ckb}
C {opin.sym} 2220 550 0 0 {name=p4 lab=q}
C {iopin.sym} 0 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 870 0 1 {name=p6 lab=vss}
