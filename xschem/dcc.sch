v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=clk_e}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=e1}
T {filter: 2.1 kohm, with C1 a 0.11 ns pole} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=e1}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vss}
T {filter: about 55 fF} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=e1}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=ve}
T {filter: second pole} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=ve}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=vss}
T {filter} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=clk_o}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=o1}
T {filter: as R1} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=o1}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=vss}
T {filter} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R4 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 1800 30 0 1 {name=l14 lab=vo}
T {filter: as R2} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 lab=vo}
C {lab_pin.sym} 2100 30 0 1 {name=l16 lab=vss}
T {filter} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ve}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {pair: long, for matching} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=out}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=vo}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=s2}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=vss}
T {pair: matched to M1} 240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R6 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 600 330 0 1 {name=l26 lab=tail}
T {degeneration: 1.6 kohm widens the linear range for the ripple} 540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R7 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 900 330 0 1 {name=l28 lab=tail}
T {degeneration: as R6} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M3 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=x}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=vdd}
T {mirror load: x sits at the trim level, so no systematic offset} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M4 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1520 330 0 1 {name=l35 lab=out}
C {lab_pin.sym} 1520 300 0 1 {name=l36 lab=vdd}
T {mirror load} 1440 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R5 w=0.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1800 330 0 1 {name=l38 lab=vss}
T {tail: trim slews about 0.2 V/ns from a rail} 1740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=run}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=trim}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=vss}
T {output switch: small, so it injects little charge into trim} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l43 lab=trim}
C {lab_pin.sym} 280 600 0 0 {name=l44 lab=hold}
C {lab_pin.sym} 320 630 0 1 {name=l45 lab=out}
C {lab_pin.sym} 320 600 0 1 {name=l46 lab=vdd}
T {output switch: complementary, so trim passes at any level} 240 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l47 lab=out}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=hold}
C {lab_pin.sym} 620 630 0 1 {name=l49 lab=x}
C {lab_pin.sym} 620 600 0 1 {name=l50 lab=vss}
T {parking switch: takes the output current while hold is high} 540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l51 lab=x}
C {lab_pin.sym} 880 600 0 0 {name=l52 lab=run}
C {lab_pin.sym} 920 630 0 1 {name=l53 lab=out}
C {lab_pin.sym} 920 600 0 1 {name=l54 lab=vdd}
T {parking switch} 840 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=hold}
C {lab_pin.sym} 1220 630 0 1 {name=l57 lab=run}
C {lab_pin.sym} 1220 600 0 1 {name=l58 lab=vdd}
T {hold inverter} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l59 lab=run}
C {lab_pin.sym} 1480 600 0 0 {name=l60 lab=hold}
C {lab_pin.sym} 1520 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l62 lab=vss}
T {hold inverter} 1440 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l63 lab=trim}
C {lab_pin.sym} 0 930 0 1 {name=l64 lab=vss}
T {integrator: about 96 fF, cold start in 5.6 ns at tt} -60 950 0 0 0.15 0.15 {}
T {trim rises while clk_e's average exceeds clk_o's, which lowers cml_d2s's output centre.} -400 -300 0 0 0.25 0.25 {}
T {With hold high the output is parked on the diode node x, which sits at the trim level, and C5 keeps trim.} -400 -250 0 0 0.25 0.25 {}
T {Cutting the tail instead fails: x's gate charge then drains into trim through M4 and moves it by 0.3 V.} -400 -200 0 0 0.25 0.25 {}
T {A series resistor with C5 damps the loop better but puts 0.2 to 0.4 V of 1 GHz ripple on trim, and hold then freezes it wherever the ripple stands.} -400 -150 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=clk_e}
C {ipin.sym} -400 40 0 0 {name=p1 lab=clk_o}
C {ipin.sym} -400 80 0 0 {name=p2 lab=hold}
C {opin.sym} -400 120 0 0 {name=p3 lab=trim}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
