v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} -580 460 3 1 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {filter: 2.1 kohm, with C1 a 0.11 ns pole} -610 425 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -440 520 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {filter: about 55 fF} -425 555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 460 3 1 {name=R2 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {filter: second pole} -330 425 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -160 520 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {filter} -145 555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 460 1 0 {name=R3 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {filter: as R1} 1350 425 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 520 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {filter} 1255 555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 460 1 0 {name=R4 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {filter: as R2} 1070 425 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {filter} 975 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 460 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair: long, for matching} 200 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 1 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair: matched to M1} 670 470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 180 560 0 0 {name=R6 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration: 1.6 kohm widens the linear range for the ripple} -140 575 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 620 560 0 0 {name=R7 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration: as R6} 760 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 1 {name=M3 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load: x sits at the trim level, so no systematic offset} 250 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M4 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 640 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 680 0 0 {name=R5 w=0.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tail: trim slews about 0.2 V/ns from a rail} 540 675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output switch: small, so it injects little charge into trim} 790 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 2 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output switch: complementary, so trim passes at any level} 790 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parking switch: takes the output current while hold is high} 190 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 300 2 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parking switch} 470 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold inverter} -175 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 240 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter} -175 235 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1580 430 0 0 {name=RZ w=0.5e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {zero: about 2 kohm. It trims the overshoot of a cold start at
code 127, so the tt mismatch samples read flat by 17 ns.
At 4 to 6 kohm code 0 at ss crept back too slowly} 1600 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1580 550 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {integrator: about 55 fF, with trim's 90 fF of route in
parallel at low frequency. With 75 fF or more code 0 at ss
was still moving when the bench reads it} 1600 560 0 0 0.15 0.15 {}
C {lab_wire.sym} 1580 490 0 0 {name=l26 lab=integ}
C {lab_wire.sym} -440 460 0 0 {name=l1 lab=e1}
C {lab_wire.sym} 60 460 0 0 {name=l2 lab=ve}
C {lab_wire.sym} 1240 460 0 0 {name=l3 lab=o1}
C {lab_wire.sym} 760 460 0 0 {name=l4 lab=vo}
C {lab_wire.sym} 180 300 0 0 {name=l5 lab=x}
C {lab_wire.sym} 700 230 0 0 {name=l6 lab=out}
C {lab_wire.sym} 180 510 0 0 {name=l7 lab=s1}
C {lab_wire.sym} 620 510 0 0 {name=l8 lab=s2}
C {lab_wire.sym} 400 620 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -160 180 0 1 {name=l10 lab=run}
C {lab_pin.sym} 180 460 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 460 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 800 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 960 300 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 300 300 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 460 300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -240 120 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -240 240 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -240 270 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 760 300 0 0 {name=l22 lab=run}
C {lab_pin.sym} 1000 300 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 260 300 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 500 300 0 1 {name=l25 lab=run}
N -640 460 -610 460 {}
N -550 460 -440 460 {}
N -440 460 -330 460 {}
N -440 460 -440 490 {}
N -270 460 -160 460 {}
N -160 460 60 460 {}
N 60 460 140 460 {}
N -160 460 -160 490 {}
N 1410 460 1440 460 {}
N 1350 460 1240 460 {}
N 1240 460 1130 460 {}
N 1240 460 1240 490 {}
N 1070 460 960 460 {}
N 960 460 760 460 {}
N 760 460 660 460 {}
N 960 460 960 490 {}
N -440 550 -440 760 {}
N -160 550 -160 760 {}
N 960 550 960 760 {}
N 1240 550 1240 760 {}
N -640 40 -240 40 {}
N -240 40 180 40 {}
N 180 40 620 40 {}
N 180 40 180 70 {}
N 620 40 620 70 {}
N -240 40 -240 90 {}
N -640 760 -440 760 {}
N -440 760 -160 760 {}
N -160 760 400 760 {}
N 400 760 960 760 {}
N 960 760 1240 760 {}
N 1240 760 1580 760 {}
N 220 100 240 100 {}
N 240 100 580 100 {}
N 240 100 240 170 {}
N 240 170 180 170 {}
N 180 130 180 170 {}
N 180 170 180 300 {}
N 180 300 180 370 {}
N 180 370 180 430 {}
N 620 130 620 230 {}
N 620 230 620 430 {}
N 180 490 180 510 {}
N 180 510 180 530 {}
N 620 490 620 510 {}
N 620 510 620 530 {}
N 180 590 180 620 {}
N 180 620 400 620 {}
N 400 620 620 620 {}
N 620 620 620 590 {}
N 400 620 400 650 {}
N 400 710 400 760 {}
N 620 230 460 230 {}
N 460 230 300 230 {}
N 300 230 300 270 {}
N 460 230 460 270 {}
N 180 370 300 370 {}
N 300 370 460 370 {}
N 300 330 300 370 {}
N 460 330 460 370 {}
N 620 230 700 230 {}
N 700 230 800 230 {}
N 800 230 960 230 {}
N 960 230 960 270 {}
N 800 230 800 270 {}
N 800 330 800 370 {}
N 800 370 960 370 {}
N 960 370 1580 370 {}
N 1580 370 1640 370 {}
N 960 330 960 370 {}
N 1580 370 1580 400 {}
N 1580 460 1580 520 {}
N 1580 580 1580 760 {}
N -280 120 -300 120 {}
N -300 120 -300 180 {}
N -300 180 -300 240 {}
N -300 240 -280 240 {}
N -640 180 -300 180 {}
N -240 150 -240 180 {}
N -240 180 -240 210 {}
N -240 180 -160 180 {}
T {trim rises while clk_e's average exceeds clk_o's, which lowers cml_d2s's output centre.} -640 -300 0 0 0.25 0.25 {}
T {With hold high the output is parked on the diode node x, which sits at the trim level, and C5 with the route keeps trim.} -640 -250 0 0 0.25 0.25 {}
T {Cutting the tail instead fails: x's gate charge then drains into trim through M4 and moves it by 0.3 V.} -640 -200 0 0 0.25 0.25 {}
T {RZ puts the 1 GHz ripple on trim, where the 90 fF of trim route (ours and the line's) filters it. Without that route a series resistor left 0.2 to 0.4 V of ripple, and hold froze trim wherever the ripple stood.} -640 -150 0 0 0.25 0.25 {}
C {ipin.sym} -640 460 0 0 {name=p0 lab=clk_e}
C {ipin.sym} 1440 460 0 1 {name=p1 lab=clk_o}
C {ipin.sym} -640 180 0 0 {name=p2 lab=hold}
C {opin.sym} 1640 370 0 0 {name=p3 lab=trim}
C {iopin.sym} -640 40 0 1 {name=p4 lab=vdd}
C {iopin.sym} -640 760 0 1 {name=p5 lab=vss}
T {estimated wire loads} -640 900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -640 1000 0 0 {name=CWe1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -640 970 0 0 {name=l40 lab=e1}
C {lab_pin.sym} -640 1030 0 0 {name=l41 lab=vss}
T {about 15 um of Metal1 between R1, C1 and R2} -625 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -240 1000 0 0 {name=CWo1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -240 970 0 0 {name=l42 lab=o1}
C {lab_pin.sym} -240 1030 0 0 {name=l43 lab=vss}
T {as e1} -225 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 1000 0 0 {name=CWve model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 970 0 0 {name=l44 lab=ve}
C {lab_pin.sym} 160 1030 0 0 {name=l45 lab=vss}
T {about 20 um of Metal2 to the pair} 175 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 1000 0 0 {name=CWvo model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 970 0 0 {name=l46 lab=vo}
C {lab_pin.sym} 560 1030 0 0 {name=l47 lab=vss}
T {as ve} 575 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 1000 0 0 {name=CWx model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 970 0 0 {name=l48 lab=x}
C {lab_pin.sym} 960 1030 0 0 {name=l49 lab=vss}
T {about 20 um of Metal2: mirror gates, M7, M8} 975 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1000 0 0 {name=CWout model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1360 970 0 0 {name=l50 lab=out}
C {lab_pin.sym} 1360 1030 0 0 {name=l51 lab=vss}
T {about 20 um of Metal2 to the switches} 1375 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -640 1260 0 0 {name=CWs1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -640 1230 0 0 {name=l52 lab=s1}
C {lab_pin.sym} -640 1290 0 0 {name=l53 lab=vss}
T {about 8 um of Metal1} -625 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -240 1260 0 0 {name=CWs2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -240 1230 0 0 {name=l54 lab=s2}
C {lab_pin.sym} -240 1290 0 0 {name=l55 lab=vss}
T {as s1} -225 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 1260 0 0 {name=CWtail model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 1230 0 0 {name=l56 lab=tail}
C {lab_pin.sym} 160 1290 0 0 {name=l57 lab=vss}
T {about 8 um of Metal1} 175 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 1260 0 0 {name=CWrun model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 560 1230 0 0 {name=l58 lab=run}
C {lab_pin.sym} 560 1290 0 0 {name=l59 lab=vss}
T {about 8 um of Metal1} 575 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 1260 0 0 {name=CWinteg model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1230 0 0 {name=l60 lab=integ}
C {lab_pin.sym} 960 1290 0 0 {name=l61 lab=vss}
T {about 5 um of Metal1 between RZ and C5} 975 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1260 0 0 {name=CWtrim model=cparasitic C=44f spiceprefix=X}
C {lab_pin.sym} 1360 1230 0 0 {name=l62 lab=trim}
C {lab_pin.sym} 1360 1290 0 0 {name=l63 lab=vss}
T {about 220 um of Metal3 to the
line's trim pin, 0.2 fF/um; the 47 fF
inside the line is in its extraction} 1375 1310 0 0 0.15 0.15 {}
