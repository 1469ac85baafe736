v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=pu_n}
C {ipin.sym} -400 40 0 0 {name=p1 lab=pd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=pad}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pu_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {40 ohm to vdd at pad = vdd/2, tt} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN l=0.13u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pad}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {40 ohm to vss at pad = vdd/2, tt} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=pad}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=vss}
T {driver output route to the pad, about 150 um wide metal} 860 -60 0 0 0.2 0.2 {}
