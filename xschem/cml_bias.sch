v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=en}
C {opin.sym} -300 40 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=vdd}
T {enable inverter} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l8 lab=enb}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=vss}
T {enable inverter} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 1260 30 0 1 {name=l14 lab=rtop}
C {lab_pin.sym} 1260 0 0 1 {name=l15 lab=vdd}
T {switch: opens the OTA bias branch when en is low} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=R1 w=0.5e-6 l=57e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1760 -30 0 1 {name=l16 lab=rtop}
C {lab_pin.sym} 1760 30 0 1 {name=l17 lab=nb}
T {OTA bias: about 20 uA from vdd less one Vgs} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 180 240 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 220 270 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l21 lab=vss}
T {OTA bias diode: long, for a steady 20 uA} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 700 240 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 740 270 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 740 240 0 1 {name=l25 lab=vss}
T {holds the OTA tail off when en is low} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=M6 w=2u l=1u ng=1 m=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l26 lab=ota}
C {lab_pin.sym} 1220 240 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 1260 270 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1260 240 0 1 {name=l29 lab=vss}
T {OTA tail: 40 uA, slews the tail line (about 1.2 pF) in 20 ns} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=M7 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l30 lab=da}
C {lab_pin.sym} 1740 240 0 0 {name=l31 lab=ref}
C {lab_pin.sym} 1780 270 0 1 {name=l32 lab=ota}
C {lab_pin.sym} 1780 240 0 1 {name=l33 lab=vss}
T {OTA pair: long, for gain and low offset} 1820 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M8 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l34 lab=pg}
C {lab_pin.sym} 180 480 0 0 {name=l35 lab=u}
C {lab_pin.sym} 220 510 0 1 {name=l36 lab=ota}
C {lab_pin.sym} 220 480 0 1 {name=l37 lab=vss}
T {OTA pair: replica node on the inverting side} 260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=M9 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l39 lab=da}
C {lab_pin.sym} 740 510 0 1 {name=l40 lab=da}
C {lab_pin.sym} 740 480 0 1 {name=l41 lab=vdd}
T {OTA mirror} 780 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 480 0 0 {name=M10 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=l43 lab=da}
C {lab_pin.sym} 1260 510 0 1 {name=l44 lab=pg}
C {lab_pin.sym} 1260 480 0 1 {name=l45 lab=vdd}
T {OTA mirror} 1300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 480 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 450 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1760 510 0 1 {name=l47 lab=pg}
T {dominant pole of the bias loop, at the OTA output} 1820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M15 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 180 720 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 220 750 0 1 {name=l50 lab=ibias}
C {lab_pin.sym} 220 720 0 1 {name=l51 lab=vdd}
T {tail line driver: 2.5 times M10 for 50 uA, so the OTA output sits at its own mirror voltage} 260 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=M16 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l52 lab=ibias}
C {lab_pin.sym} 700 720 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 740 750 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 740 720 0 1 {name=l55 lab=vss}
T {diode: quarter of a tail at 50 uA, holds the tail line at low impedance} 780 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 720 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1260 750 0 1 {name=l58 lab=pg}
C {lab_pin.sym} 1260 720 0 1 {name=l59 lab=vdd}
T {turns the tail line driver off when en is low} 1300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=M11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 690 0 1 {name=l60 lab=ibias}
C {lab_pin.sym} 1740 720 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 1780 750 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1780 720 0 1 {name=l63 lab=vss}
T {pulls the tail line to vss when en is low, cutting every tail} 1820 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 960 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=2 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 930 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 200 990 0 1 {name=l65 lab=x}
T {replica load: two CML loads in parallel, drop is half the swing at the tail current} 260 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=M12 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l66 lab=x}
C {lab_pin.sym} 700 960 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 740 990 0 1 {name=l68 lab=rs}
C {lab_pin.sym} 740 960 0 1 {name=l69 lab=vss}
T {replica of the on pair device, so the tail sees the same drain voltage} 780 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 960 0 0 {name=M13 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l70 lab=rs}
C {lab_pin.sym} 1220 960 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 1260 990 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1260 960 0 1 {name=l73 lab=vss}
T {replica tail: the same device as every tail, so they mirror it 1:1} 1300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 960 0 0 {name=R5 w=0.5e-6 l=21.3e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1760 930 0 1 {name=l74 lab=x}
C {lab_pin.sym} 1760 990 0 1 {name=l75 lab=u}
T {mix: u takes 15% of the tail Vgs, so the swing rises where the tails are slow} 1820 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R6 w=0.5e-6 l=93.75e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 1170 0 1 {name=l76 lab=u}
C {lab_pin.sym} 200 1230 0 1 {name=l77 lab=ibias}
T {mix: 5 uA, a 2.5% load on the replica that the target absorbs} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=R3 w=0.5e-6 l=33.0e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 720 1170 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 720 1230 0 1 {name=l79 lab=ref}
T {target divider: ratio of like resistors sets ref at 0.72 vdd} 780 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 1200 0 0 {name=R4 w=0.5e-6 l=82.0e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1240 1170 0 1 {name=l80 lab=ref}
C {lab_pin.sym} 1240 1230 0 1 {name=l81 lab=dbot}
T {target divider: 20 uA in all} 1300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=M14 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l82 lab=dbot}
C {lab_pin.sym} 1740 1200 0 0 {name=l83 lab=en}
C {lab_pin.sym} 1780 1230 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1780 1200 0 1 {name=l85 lab=vss}
T {divider switch: on resistance under 1% of R4} 1820 1240 0 0 0.2 0.2 {}
