v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 300 -100 0 0 {name=p0 lab=in0p}
C {ipin.sym} 680 -100 0 1 {name=p1 lab=in0n}
C {ipin.sym} 820 -100 0 0 {name=p2 lab=in1p}
C {ipin.sym} 1200 -100 0 1 {name=p3 lab=in1n}
C {ipin.sym} 1340 -100 0 0 {name=p4 lab=in2p}
C {ipin.sym} 1720 -100 0 1 {name=p5 lab=in2n}
C {ipin.sym} 1860 -100 0 0 {name=p6 lab=in3p}
C {ipin.sym} 2240 -100 0 1 {name=p7 lab=in3n}
C {ipin.sym} 390 40 0 0 {name=p8 lab=sel0}
C {ipin.sym} 910 40 0 0 {name=p9 lab=sel1}
C {ipin.sym} 1430 40 0 0 {name=p10 lab=sel2}
C {ipin.sym} 1950 40 0 0 {name=p11 lab=sel3}
C {opin.sym} 4040 -260 0 0 {name=p12 lab=outp}
C {opin.sym} 4300 -300 0 0 {name=p13 lab=outn}
C {ipin.sym} 1170 180 0 0 {name=p14 lab=ibias}
C {iopin.sym} -200 -440 0 1 {name=p15 lab=vdd}
C {iopin.sym} -200 260 0 1 {name=p16 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -370 0 0 {name=R1 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {load: 0.55 V swing = 0.2 mA x R, delay = R x node load} 400 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {load: matched to R1} -200 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 180 0 0 {name=M0 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 180 0 1 {name=l17 lab=vss}
T {tail: 0.2 mA, same device as the cml_bias replica,} 1370 170 0 0 0.15 0.15 {}
T {l=0.5u for output resistance} 1370 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=M1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -100 0 1 {name=l18 lab=vss}
T {pair 0: as in cml_buf, so a tap} 410 -220 0 0 0.15 0.15 {}
T {sees the same input load} 410 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 1 {name=M2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l19 lab=vss}
T {pair 0: matched} 590 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 40 0 0 {name=M9 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 490 40 0 1 {name=l20 lab=vss}
T {select: under 50 mV drop at 0.2 mA} 590 30 0 0 0.15 0.15 {}
T {with a full CMOS gate} 590 45 0 0 0.15 0.15 {}
C {lab_wire.sym} 490 -15 0 0 {name=l21 lab=src0}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M3 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l22 lab=vss}
T {pair 1: as in cml_buf, so a tap} 930 -220 0 0 0.15 0.15 {}
T {sees the same input load} 930 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 1 {name=M4 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -100 0 0 {name=l23 lab=vss}
T {pair 1: matched} 1110 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 40 0 0 {name=M10 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 40 0 1 {name=l24 lab=vss}
T {select: under 50 mV drop at 0.2 mA} 1110 30 0 0 0.15 0.15 {}
T {with a full CMOS gate} 1110 45 0 0 0.15 0.15 {}
C {lab_wire.sym} 1010 -15 0 0 {name=l25 lab=src1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -100 0 0 {name=M5 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -100 0 1 {name=l26 lab=vss}
T {pair 2: as in cml_buf, so a tap} 1450 -220 0 0 0.15 0.15 {}
T {sees the same input load} 1450 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -100 0 1 {name=M6 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -100 0 0 {name=l27 lab=vss}
T {pair 2: matched} 1630 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 40 0 0 {name=M11 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 40 0 1 {name=l28 lab=vss}
T {select: under 50 mV drop at 0.2 mA} 1630 30 0 0 0.15 0.15 {}
T {with a full CMOS gate} 1630 45 0 0 0.15 0.15 {}
C {lab_wire.sym} 1530 -15 0 0 {name=l29 lab=src2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -100 0 0 {name=M7 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -100 0 1 {name=l30 lab=vss}
T {pair 3: as in cml_buf, so a tap} 1970 -220 0 0 0.15 0.15 {}
T {sees the same input load} 1970 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -100 0 1 {name=M8 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -100 0 0 {name=l31 lab=vss}
T {pair 3: matched} 2150 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 40 0 0 {name=M12 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 40 0 1 {name=l32 lab=vss}
T {select: under 50 mV drop at 0.2 mA} 2150 30 0 0 0.15 0.15 {}
T {with a full CMOS gate} 2150 45 0 0 0.15 0.15 {}
C {lab_wire.sym} 2050 -15 0 0 {name=l33 lab=src3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -100 0 0 {name=M13 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -100 0 0 {name=l34 lab=in0p}
C {lab_pin.sym} 2480 -100 0 1 {name=l35 lab=vss}
T {neutralizer 0: cancels the} 2490 -230 0 0 0.15 0.15 {}
T {gate-drain coupling of pair 0,} 2490 -215 0 0 0.15 0.15 {}
T {drains crossed} 2490 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -100 0 0 {name=M14 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -100 0 0 {name=l36 lab=in0n}
C {lab_pin.sym} 2660 -100 0 1 {name=l37 lab=vss}
T {neutralizer 0: crossed to outn} 2670 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -100 0 0 {name=M15 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -100 0 0 {name=l38 lab=in1p}
C {lab_pin.sym} 2840 -100 0 1 {name=l39 lab=vss}
T {neutralizer 1: cancels the} 2850 -230 0 0 0.15 0.15 {}
T {gate-drain coupling of pair 1,} 2850 -215 0 0 0.15 0.15 {}
T {drains crossed} 2850 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=M16 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -100 0 0 {name=l40 lab=in1n}
C {lab_pin.sym} 3020 -100 0 1 {name=l41 lab=vss}
T {neutralizer 1: crossed to outn} 3030 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -100 0 0 {name=M17 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -100 0 0 {name=l42 lab=in2p}
C {lab_pin.sym} 3200 -100 0 1 {name=l43 lab=vss}
T {neutralizer 2: cancels the} 3210 -230 0 0 0.15 0.15 {}
T {gate-drain coupling of pair 2,} 3210 -215 0 0 0.15 0.15 {}
T {drains crossed} 3210 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -100 0 0 {name=M18 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -100 0 0 {name=l44 lab=in2n}
C {lab_pin.sym} 3380 -100 0 1 {name=l45 lab=vss}
T {neutralizer 2: crossed to outn} 3390 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -100 0 0 {name=M19 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -100 0 0 {name=l46 lab=in3p}
C {lab_pin.sym} 3560 -100 0 1 {name=l47 lab=vss}
T {neutralizer 3: cancels the} 3570 -230 0 0 0.15 0.15 {}
T {gate-drain coupling of pair 3,} 3570 -215 0 0 0.15 0.15 {}
T {drains crossed} 3570 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -100 0 0 {name=M20 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 -100 0 0 {name=l48 lab=in3n}
C {lab_pin.sym} 3740 -100 0 1 {name=l49 lab=vss}
T {neutralizer 3: crossed to outn} 3750 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 40 0 0 {name=M21 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 40 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 3110 40 0 1 {name=l51 lab=vss}
T {select that is never on, so the neutralizers} 3210 30 0 0 0.15 0.15 {}
T {float like an unselected pair} 3210 45 0 0 0.15 0.15 {}
C {lab_wire.sym} 3110 -15 0 0 {name=l52 lab=nsrc}
C {lab_wire.sym} 1430 110 0 0 {name=l53 lab=tail}
N 200 -440 200 -400 {}
N 0 -440 0 -400 {}
N 200 -340 200 -300 {}
N 0 -340 0 -260 {}
N 1170 180 1230 180 {}
N 1270 110 1270 150 {}
N 1270 210 1270 260 {}
N 400 -130 400 -300 {}
N 580 -130 580 -260 {}
N 400 -70 400 -40 {}
N 580 -70 580 -40 {}
N 400 -40 490 -40 {}
N 490 -40 580 -40 {}
N 490 -40 490 -15 {}
N 490 -15 490 10 {}
N 490 70 490 110 {}
N 300 -100 360 -100 {}
N 620 -100 680 -100 {}
N 390 40 450 40 {}
N 920 -130 920 -300 {}
N 1100 -130 1100 -260 {}
N 920 -70 920 -40 {}
N 1100 -70 1100 -40 {}
N 920 -40 1010 -40 {}
N 1010 -40 1100 -40 {}
N 1010 -40 1010 -15 {}
N 1010 -15 1010 10 {}
N 1010 70 1010 110 {}
N 820 -100 880 -100 {}
N 1140 -100 1200 -100 {}
N 910 40 970 40 {}
N 1440 -130 1440 -300 {}
N 1620 -130 1620 -260 {}
N 1440 -70 1440 -40 {}
N 1620 -70 1620 -40 {}
N 1440 -40 1530 -40 {}
N 1530 -40 1620 -40 {}
N 1530 -40 1530 -15 {}
N 1530 -15 1530 10 {}
N 1530 70 1530 110 {}
N 1340 -100 1400 -100 {}
N 1660 -100 1720 -100 {}
N 1430 40 1490 40 {}
N 1960 -130 1960 -300 {}
N 2140 -130 2140 -260 {}
N 1960 -70 1960 -40 {}
N 2140 -70 2140 -40 {}
N 1960 -40 2050 -40 {}
N 2050 -40 2140 -40 {}
N 2050 -40 2050 -15 {}
N 2050 -15 2050 10 {}
N 2050 70 2050 110 {}
N 1860 -100 1920 -100 {}
N 2180 -100 2240 -100 {}
N 1950 40 2010 40 {}
N 2480 -130 2480 -260 {}
N 2480 -70 2480 -40 {}
N 2660 -130 2660 -300 {}
N 2660 -70 2660 -40 {}
N 2840 -130 2840 -260 {}
N 2840 -70 2840 -40 {}
N 3020 -130 3020 -300 {}
N 3020 -70 3020 -40 {}
N 3200 -130 3200 -260 {}
N 3200 -70 3200 -40 {}
N 3380 -130 3380 -300 {}
N 3380 -70 3380 -40 {}
N 3560 -130 3560 -260 {}
N 3560 -70 3560 -40 {}
N 3740 -130 3740 -300 {}
N 3740 -70 3740 -40 {}
N 2480 -40 2660 -40 {}
N 2660 -40 2840 -40 {}
N 2840 -40 3020 -40 {}
N 3020 -40 3110 -40 {}
N 3110 -40 3200 -40 {}
N 3200 -40 3380 -40 {}
N 3380 -40 3560 -40 {}
N 3560 -40 3740 -40 {}
N 3110 -40 3110 -15 {}
N 3110 -15 3110 10 {}
N 3110 70 3110 110 {}
N 490 110 1010 110 {}
N 1010 110 1270 110 {}
N 1270 110 1430 110 {}
N 1430 110 1530 110 {}
N 1530 110 2050 110 {}
N 2050 110 3110 110 {}
N 0 -260 580 -260 {}
N 580 -260 1100 -260 {}
N 1100 -260 1620 -260 {}
N 1620 -260 2140 -260 {}
N 2140 -260 2480 -260 {}
N 2480 -260 2840 -260 {}
N 2840 -260 3200 -260 {}
N 3200 -260 3560 -260 {}
N 3560 -260 3940 -260 {}
N 3940 -260 4040 -260 {}
N 200 -300 400 -300 {}
N 400 -300 920 -300 {}
N 920 -300 1440 -300 {}
N 1440 -300 1960 -300 {}
N 1960 -300 2660 -300 {}
N 2660 -300 3020 -300 {}
N 3020 -300 3380 -300 {}
N 3380 -300 3740 -300 {}
N 3740 -300 4200 -300 {}
N 4200 -300 4300 -300 {}
N -200 -440 0 -440 {}
N 0 -440 200 -440 {}
N -200 260 1270 260 {}
