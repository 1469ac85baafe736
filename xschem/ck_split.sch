v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p0 lab=ck_in}
C {opin.sym} 1000 -300 0 0 {name=p1 lab=ck}
C {opin.sym} 1000 300 0 0 {name=p2 lab=ckb}
C {iopin.sym} -500 -460 0 1 {name=p3 lab=vdd}
C {iopin.sym} -500 460 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -240 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -240 0 1 {name=l4 lab=vss}
T {true path first inverter: FO2.5 into M3/M4} -380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -360 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -360 0 1 {name=l8 lab=vdd}
T {2x nmos for equal rise and fall} -380 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -240 0 1 {name=l12 lab=vss}
T {drives one ser_mux2 clock line,
about 12 fF} 250 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -360 0 1 {name=l16 lab=vdd}
T {2x nmos for equal rise and fall} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 300 2 1 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 300 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -260 300 0 1 {name=l20 lab=vss}
T {pass gate, always on: sized for ck and ckb within 3 ps at tt, ss, ff} -380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 300 0 1 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 300 0 0 {name=l24 lab=vdd}
T {pass gate pmos, keeps the pass delay flat across the swing} -380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 360 0 1 {name=l28 lab=vss}
T {same as M3 so both outputs see equal drive} 250 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 240 0 1 {name=l32 lab=vdd}
T {same as M4} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 60 0 1 {name=l36 lab=vss}
T {cross-coupled pair pulls
the crossings together} 250 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -60 0 1 {name=l40 lab=vdd}
T {a fifth of the output inverter
so it never fights it} 250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 1 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 60 0 0 {name=l44 lab=vss}
T {cross-coupled pair, mirror of M9} 830 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 1 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -60 0 0 {name=l48 lab=vdd}
T {mirror of M10} 830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -240 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 -210 3 0 {name=l50 lab=vss}
T {clock wire to the mux, about 40 um} 915 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 360 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
T {clock wire to the mux, about 40 um} 915 410 0 0 0.2 0.2 {}
C {lab_wire.sym} 40 -300 0 0 {name=l1 lab=x1}
C {lab_wire.sym} 60 330 0 0 {name=l2 lab=x2}
C {lab_pin.sym} -160 -160 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 160 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 520 -120 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 720 -120 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 120 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 720 120 3 0 {name=l10 lab=vss}
N -500 -460 -80 -460 {}
N -80 -460 220 -460 {}
N -500 460 220 460 {}
N 220 460 900 460 {}
N -500 -300 -400 -300 {}
N -400 -300 -140 -300 {}
N -400 -300 -400 270 {}
N -120 -360 -140 -360 {}
N -140 -360 -140 -300 {}
N -140 -300 -140 -240 {}
N -140 -240 -120 -240 {}
N -80 -460 -80 -390 {}
N -80 -330 -80 -300 {}
N -80 -300 -80 -270 {}
N -80 -210 -80 -160 {}
N -160 -160 -80 -160 {}
N -80 -160 220 -160 {}
N -80 -300 40 -300 {}
N 40 -300 160 -300 {}
N 180 -360 160 -360 {}
N 160 -360 160 -300 {}
N 160 -300 160 -240 {}
N 160 -240 180 -240 {}
N 220 -460 220 -390 {}
N 220 -330 220 -300 {}
N 220 -300 220 -270 {}
N 220 -210 220 -160 {}
N 220 -300 440 -300 {}
N 440 -300 660 -300 {}
N 660 -300 900 -300 {}
N 900 -300 1000 -300 {}
N 900 -300 900 -270 {}
N -400 270 -260 270 {}
N -260 270 -80 270 {}
N -260 330 -80 330 {}
N -80 330 60 330 {}
N 60 330 160 330 {}
N 180 240 160 240 {}
N 160 240 160 330 {}
N 160 330 160 360 {}
N 160 360 180 360 {}
N 120 160 220 160 {}
N 220 160 220 210 {}
N 220 270 220 300 {}
N 220 300 220 330 {}
N 220 390 220 460 {}
N 220 300 580 300 {}
N 580 300 800 300 {}
N 800 300 900 300 {}
N 900 300 1000 300 {}
N 900 300 900 330 {}
N 900 390 900 460 {}
N 480 -60 440 -60 {}
N 440 -300 440 -60 {}
N 440 -60 440 60 {}
N 440 60 480 60 {}
N 520 -90 520 -120 {}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 520 90 520 120 {}
N 520 0 580 0 {}
N 580 0 580 300 {}
N 760 -60 800 -60 {}
N 800 -60 800 60 {}
N 800 60 760 60 {}
N 800 60 800 300 {}
N 720 -90 720 -120 {}
N 720 -30 720 0 {}
N 720 0 720 30 {}
N 720 90 720 120 {}
N 720 0 660 0 {}
N 660 0 660 -300 {}
