v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ck_in}
C {opin.sym} -400 40 0 0 {name=p1 lab=ck}
C {opin.sym} -400 80 0 0 {name=p2 lab=ckb}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ck_in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {true path first inverter: FO3 into M3/M4} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ck_in}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {2x nmos for equal rise and fall} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {drives one ser_mux2 clock line, about 12 fF} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {2x nmos for equal rise and fall} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=x2}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=ck_in}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {pass gate, always on: sized for ck and ckb within 3 ps at tt, ss, ff} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=ck_in}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=x2}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {pass gate pmos, keeps the pass delay flat across the swing} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=ckb}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {same as M3 so both outputs see equal drive} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l30 lab=ckb}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vdd}
T {same as M4} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=ckb}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
T {cross-coupled pair pulls the crossings together} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=ckb}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vdd}
T {quarter of the output inverter so it never fights it} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=ck}
C {lab_pin.sym} 1620 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=ckb}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vss}
T {cross-coupled pair, mirror of M9} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 230 0 1 {name=l46 lab=ck}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=ckb}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vdd}
T {mirror of M10} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l49 lab=ck}
C {lab_pin.sym} 0 430 0 1 {name=l50 lab=vss}
T {clock wire to the mux, about 40 um} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l51 lab=ckb}
C {lab_pin.sym} 400 430 0 1 {name=l52 lab=vss}
T {clock wire to the mux, about 40 um} 460 340 0 0 0.2 0.2 {}
