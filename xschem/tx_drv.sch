v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p0 lab=pu_n}
C {ipin.sym} -300 60 0 0 {name=p1 lab=pd}
C {iopin.sym} 340 0 0 0 {name=p2 lab=pad}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {40 ohm to vdd at pad = vdd/2, tt} -250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {40 ohm to vss at pad = vdd/2, tt} -250 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 60 0 0 {name=CW model=cparasitic C=25f spiceprefix=X}
T {driver output route to the pad, about 150 um wide metal} 220 110 0 0 0.2 0.2 {}
N -300 -160 20 -160 {}
N 20 -160 20 -90 {}
N -300 -60 -20 -60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -300 60 -20 60 {}
N 20 90 20 160 {}
N -300 160 20 160 {}
N 20 160 200 160 {}
N 20 0 200 0 {}
N 200 0 340 0 {}
N 200 0 200 30 {}
N 200 90 200 160 {}
