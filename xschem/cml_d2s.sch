v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain is held at 10 or less before the CMOS inverters, as in the MCML-to-CMOS interface of} -100 -680 0 0 0.25 0.25 {}
T {Current-mode logic (Edgepedia, Chinese edition), Applications, Interfacing with CMOS.} -100 -650 0 0 0.25 0.25 {}
T {trim shifts the output centre by up to 75 uA against the mirrors; at 0.59 V the output} -100 -600 0 0 0.25 0.25 {}
T {sits at 0.605 V with no input, beside clk_drv's 0.617 V input threshold (tt).} -100 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 1 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -200 0 0 {name=l4 lab=vss}
T {pair: with the 1:1 mirrors a peak gain} 710 -160 0 0 0.15 0.15 {}
T {of 7.9, under the interface limit of 10} 710 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -200 0 1 {name=l8 lab=vss}
T {pair: matched to M1} 130 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -80 0 0 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -80 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 500 -20 0 1 {name=l11 lab=vss}
T {tail: the unit CML tail, 0.2 mA from ibias} 600 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -340 0 1 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -340 0 0 {name=l16 lab=vdd}
T {diode load: 0.2 mA at about 0.55 V drop} 680 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -340 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -340 0 1 {name=l20 lab=vdd}
T {diode load: matched to M4} 130 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -340 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -340 0 1 {name=l24 lab=vdd}
T {pull-up mirror: 1:1 from M4} 920 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -340 0 1 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -340 0 0 {name=l28 lab=vdd}
C {lab_wire.sym} 100 -100 0 0 {name=l29 lab=y}
T {mirror to the pull-down side: 1:1 from M5} -120 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 60 0 0 {name=l32 lab=vss}
T {diode: takes M7's current} -120 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 60 0 1 {name=l36 lab=vss}
T {pull-down mirror: 1:1 from M8,} 920 95 0 0 0.15 0.15 {}
T {matches M6's current} 920 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -220 0 1 {name=M10 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -220 0 0 {name=l40 lab=vdd}
T {trim: up to 75 uA against the 0.2 mA edges} 1150 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 20 0 1 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 20 0 1 {name=l42 lab=trim}
C {lab_pin.sym} 1100 20 0 0 {name=l44 lab=vss}
T {trim: with M10 no net current near 0.55 V} 1150 40 0 0 0.15 0.15 {}
C {lab_wire.sym} 420 -140 0 0 {name=l3 lab=tail}
C {lab_wire.sym} 720 -280 0 0 {name=l1 lab=x1}
C {lab_wire.sym} 280 -280 0 0 {name=l2 lab=x2}
C {ipin.sym} 760 -200 0 1 {name=p0 lab=inp}
C {ipin.sym} 240 -200 0 0 {name=p1 lab=inn}
C {ipin.sym} 1300 -220 0 1 {name=p2 lab=trim}
C {opin.sym} 1300 -100 0 0 {name=p3 lab=out}
C {ipin.sym} 400 -80 0 0 {name=p4 lab=ibias}
C {iopin.sym} -100 -420 0 1 {name=p5 lab=vdd}
C {iopin.sym} -100 140 0 1 {name=p6 lab=vss}
N -100 -420 100 -420 {}
N 100 -420 340 -420 {}
N 340 -420 660 -420 {}
N 660 -420 900 -420 {}
N 900 -420 1100 -420 {}
N 100 -420 100 -370 {}
N 340 -420 340 -370 {}
N 660 -420 660 -370 {}
N 900 -420 900 -370 {}
N 1100 -420 1100 -250 {}
N 140 -340 220 -340 {}
N 220 -340 300 -340 {}
N 220 -340 220 -280 {}
N 220 -280 280 -280 {}
N 280 -280 340 -280 {}
N 340 -310 340 -280 {}
N 340 -280 340 -230 {}
N 700 -340 780 -340 {}
N 780 -340 860 -340 {}
N 780 -340 780 -280 {}
N 780 -280 720 -280 {}
N 720 -280 660 -280 {}
N 660 -310 660 -280 {}
N 660 -280 660 -230 {}
N 240 -200 300 -200 {}
N 700 -200 760 -200 {}
N 340 -170 340 -140 {}
N 340 -140 420 -140 {}
N 420 -140 500 -140 {}
N 500 -140 660 -140 {}
N 660 -140 660 -170 {}
N 500 -140 500 -110 {}
N 400 -80 460 -80 {}
N 500 -50 500 -20 {}
N 100 -310 100 -100 {}
N 100 -100 100 0 {}
N 100 0 100 30 {}
N 100 0 180 0 {}
N 180 0 180 60 {}
N 140 60 180 60 {}
N 180 60 860 60 {}
N 900 -310 900 -100 {}
N 900 -100 900 30 {}
N 900 -100 1100 -100 {}
N 1100 -190 1100 -100 {}
N 1100 -100 1100 -10 {}
N 1100 -100 1300 -100 {}
N 1140 -220 1300 -220 {}
N 100 90 100 140 {}
N -100 140 100 140 {}
N 100 140 900 140 {}
N 900 90 900 140 {}
N 900 140 1100 140 {}
N 1100 50 1100 140 {}
