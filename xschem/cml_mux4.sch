v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=in0p}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in0n}
C {ipin.sym} -300 80 0 0 {name=p2 lab=in1p}
C {ipin.sym} -300 120 0 0 {name=p3 lab=in1n}
C {ipin.sym} -300 160 0 0 {name=p4 lab=in2p}
C {ipin.sym} -300 200 0 0 {name=p5 lab=in2n}
C {ipin.sym} -300 240 0 0 {name=p6 lab=in3p}
C {ipin.sym} -300 280 0 0 {name=p7 lab=in3n}
C {ipin.sym} -300 320 0 0 {name=p8 lab=sel0}
C {ipin.sym} -300 360 0 0 {name=p9 lab=sel1}
C {ipin.sym} -300 400 0 0 {name=p10 lab=sel2}
C {ipin.sym} -300 440 0 0 {name=p11 lab=sel3}
C {opin.sym} -300 480 0 0 {name=p12 lab=outp}
C {opin.sym} -300 520 0 0 {name=p13 lab=outn}
C {ipin.sym} -300 560 0 0 {name=p14 lab=ibias}
C {iopin.sym} -300 600 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 640 0 0 {name=p16 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l18 lab=outn}
T {load: 0.55 V swing = 0.2 mA x R, delay = R x node load} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l20 lab=outp}
T {load: matched to R1} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M0 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1260 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l24 lab=vss}
T {tail: 0.2 mA, same device as the cml_bias replica, l=0.5u for output resistance} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=M1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=in0p}
C {lab_pin.sym} 1780 30 0 1 {name=l27 lab=src0}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=vss}
T {pair 0: as in cml_buf, so a tap sees the same input load} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 180 240 0 0 {name=l30 lab=in0n}
C {lab_pin.sym} 220 270 0 1 {name=l31 lab=src0}
C {lab_pin.sym} 220 240 0 1 {name=l32 lab=vss}
T {pair 0: matched} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=M9 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l33 lab=src0}
C {lab_pin.sym} 700 240 0 0 {name=l34 lab=sel0}
C {lab_pin.sym} 740 270 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 740 240 0 1 {name=l36 lab=vss}
T {select: under 50 mV drop at 0.2 mA with a full CMOS gate} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=M3 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1220 240 0 0 {name=l38 lab=in1p}
C {lab_pin.sym} 1260 270 0 1 {name=l39 lab=src1}
C {lab_pin.sym} 1260 240 0 1 {name=l40 lab=vss}
T {pair 1: as in cml_buf, so a tap sees the same input load} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=M4 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1740 240 0 0 {name=l42 lab=in1n}
C {lab_pin.sym} 1780 270 0 1 {name=l43 lab=src1}
C {lab_pin.sym} 1780 240 0 1 {name=l44 lab=vss}
T {pair 1: matched} 1820 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M10 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l45 lab=src1}
C {lab_pin.sym} 180 480 0 0 {name=l46 lab=sel1}
C {lab_pin.sym} 220 510 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 220 480 0 1 {name=l48 lab=vss}
T {select: under 50 mV drop at 0.2 mA with a full CMOS gate} 260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=M5 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 700 480 0 0 {name=l50 lab=in2p}
C {lab_pin.sym} 740 510 0 1 {name=l51 lab=src2}
C {lab_pin.sym} 740 480 0 1 {name=l52 lab=vss}
T {pair 2: as in cml_buf, so a tap sees the same input load} 780 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 480 0 0 {name=M6 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1220 480 0 0 {name=l54 lab=in2n}
C {lab_pin.sym} 1260 510 0 1 {name=l55 lab=src2}
C {lab_pin.sym} 1260 480 0 1 {name=l56 lab=vss}
T {pair 2: matched} 1300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 480 0 0 {name=M11 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 1 {name=l57 lab=src2}
C {lab_pin.sym} 1740 480 0 0 {name=l58 lab=sel2}
C {lab_pin.sym} 1780 510 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1780 480 0 1 {name=l60 lab=vss}
T {select: under 50 mV drop at 0.2 mA with a full CMOS gate} 1820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=M7 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 180 720 0 0 {name=l62 lab=in3p}
C {lab_pin.sym} 220 750 0 1 {name=l63 lab=src3}
C {lab_pin.sym} 220 720 0 1 {name=l64 lab=vss}
T {pair 3: as in cml_buf, so a tap sees the same input load} 260 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=M8 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 700 720 0 0 {name=l66 lab=in3n}
C {lab_pin.sym} 740 750 0 1 {name=l67 lab=src3}
C {lab_pin.sym} 740 720 0 1 {name=l68 lab=vss}
T {pair 3: matched} 780 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 720 0 0 {name=M12 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l69 lab=src3}
C {lab_pin.sym} 1220 720 0 0 {name=l70 lab=sel3}
C {lab_pin.sym} 1260 750 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 1260 720 0 1 {name=l72 lab=vss}
T {select: under 50 mV drop at 0.2 mA with a full CMOS gate} 1300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=M13 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 690 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 1740 720 0 0 {name=l74 lab=in0p}
C {lab_pin.sym} 1780 750 0 1 {name=l75 lab=nsrc}
C {lab_pin.sym} 1780 720 0 1 {name=l76 lab=vss}
T {neutralizer 0: cancels the gate-drain coupling of pair 0, drains crossed} 1820 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=M14 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 180 960 0 0 {name=l78 lab=in0n}
C {lab_pin.sym} 220 990 0 1 {name=l79 lab=nsrc}
C {lab_pin.sym} 220 960 0 1 {name=l80 lab=vss}
T {neutralizer 0: crossed to outn} 260 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=M15 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 700 960 0 0 {name=l82 lab=in1p}
C {lab_pin.sym} 740 990 0 1 {name=l83 lab=nsrc}
C {lab_pin.sym} 740 960 0 1 {name=l84 lab=vss}
T {neutralizer 1: cancels the gate-drain coupling of pair 1, drains crossed} 780 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 960 0 0 {name=M16 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1220 960 0 0 {name=l86 lab=in1n}
C {lab_pin.sym} 1260 990 0 1 {name=l87 lab=nsrc}
C {lab_pin.sym} 1260 960 0 1 {name=l88 lab=vss}
T {neutralizer 1: crossed to outn} 1300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 960 0 0 {name=M17 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 930 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1740 960 0 0 {name=l90 lab=in2p}
C {lab_pin.sym} 1780 990 0 1 {name=l91 lab=nsrc}
C {lab_pin.sym} 1780 960 0 1 {name=l92 lab=vss}
T {neutralizer 2: cancels the gate-drain coupling of pair 2, drains crossed} 1820 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M18 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 180 1200 0 0 {name=l94 lab=in2n}
C {lab_pin.sym} 220 1230 0 1 {name=l95 lab=nsrc}
C {lab_pin.sym} 220 1200 0 1 {name=l96 lab=vss}
T {neutralizer 2: crossed to outn} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M19 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 700 1200 0 0 {name=l98 lab=in3p}
C {lab_pin.sym} 740 1230 0 1 {name=l99 lab=nsrc}
C {lab_pin.sym} 740 1200 0 1 {name=l100 lab=vss}
T {neutralizer 3: cancels the gate-drain coupling of pair 3, drains crossed} 780 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=M20 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 1220 1200 0 0 {name=l102 lab=in3n}
C {lab_pin.sym} 1260 1230 0 1 {name=l103 lab=nsrc}
C {lab_pin.sym} 1260 1200 0 1 {name=l104 lab=vss}
T {neutralizer 3: crossed to outn} 1300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=M21 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l105 lab=nsrc}
C {lab_pin.sym} 1740 1200 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1780 1230 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 1780 1200 0 1 {name=l108 lab=vss}
T {select that is never on, so the neutralizers float like an unselected pair} 1820 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1440 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1410 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 200 1470 0 1 {name=l110 lab=vss}
T {route to the next mux level, equal on every mux and both sides} 260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1440 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 720 1470 0 1 {name=l112 lab=vss}
T {route: matched to C1} 780 1480 0 0 0.2 0.2 {}
