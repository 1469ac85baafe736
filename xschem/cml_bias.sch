v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 260 0 0 {name=p0 lab=en}
C {opin.sym} 3000 260 0 0 {name=p1 lab=ibias}
C {iopin.sym} -500 0 0 1 {name=p2 lab=vdd}
C {iopin.sym} -500 900 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 200 0 1 {name=l1 lab=vdd}
T {enable inverter} -200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 320 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l2 lab=vss}
T {enable inverter} -200 320 0 0 0.2 0.2 {}
N -500 260 -340 260 {}
N -320 200 -340 200 {}
N -340 200 -340 260 {}
N -340 260 -340 320 {}
N -340 320 -320 320 {}
N -280 230 -280 260 {}
N -280 260 -280 290 {}
N -280 260 -200 260 {}
C {lab_pin.sym} -200 260 0 1 {name=l3 lab=enb}
N -280 170 -280 0 {}
N -280 350 -280 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 100 0 0 {name=l4 lab=enb}
C {lab_pin.sym} 200 100 0 1 {name=l5 lab=vdd}
T {switch: opens the OTA bias branch when en is low} -180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 220 0 0 {name=R1 w=0.5e-6 l=57e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {OTA bias: about 20 uA from vdd less one Vgs} 220 270 0 0 0.2 0.2 {}
N 200 70 200 0 {}
N 200 130 200 160 {}
N 200 160 200 190 {}
C {lab_wire.sym} 200 160 0 0 {name=l6 lab=rtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 1 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 520 0 0 {name=l7 lab=vss}
T {OTA bias diode: long, for a steady 20 uA} 220 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 520 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 520 0 0 {name=l8 lab=enb}
C {lab_pin.sym} -40 520 0 1 {name=l9 lab=vss}
T {holds the OTA tail off when en is low} -20 590 0 0 0.2 0.2 {}
N 200 250 200 420 {}
N 200 420 200 490 {}
N 200 420 240 420 {}
N 240 420 280 420 {}
N 280 420 280 520 {}
C {lab_wire.sym} 240 420 0 0 {name=l10 lab=nb}
N -40 490 -40 420 {}
N -40 420 200 420 {}
N 200 550 200 900 {}
N -40 550 -40 900 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R3 w=0.5e-6 l=33.0e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {target divider: ratio of like resistors sets ref at 0.71 vdd} 620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 360 0 0 {name=R4 w=0.5e-6 l=82.0e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {target divider: 20 uA in all} 620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 440 0 0 {name=M14 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 440 0 0 {name=l11 lab=en}
C {lab_pin.sym} 500 440 0 1 {name=l12 lab=vss}
T {divider switch: on resistance under 1% of R4} 620 430 0 0 0.2 0.2 {}
N 500 70 500 0 {}
N 500 130 500 300 {}
N 500 300 500 330 {}
N 500 390 500 400 {}
N 500 400 500 410 {}
C {lab_wire.sym} 500 400 0 0 {name=l13 lab=dbot}
N 500 470 500 490 {}
C {lab_pin.sym} 500 490 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M7 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l15 lab=vss}
T {OTA pair: long, for gain and low offset} 700 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 300 0 1 {name=M8 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 300 0 0 {name=l16 lab=vss}
T {OTA pair: replica node on the inverting side} 1130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=M6 w=2u l=1u ng=1 m=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l17 lab=vss}
T {OTA tail: 40 uA, slews the tail line (about 1.2 pF) in 20 ns} 700 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 1 {name=M9 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l18 lab=vdd}
T {OTA mirror} 900 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 120 0 0 {name=M10 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 120 0 1 {name=l19 lab=vdd}
T {OTA mirror} 1210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 120 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {dominant pole of the bias loop, at the OTA output} 1300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 120 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1500 120 0 1 {name=l21 lab=vdd}
T {turns the tail line driver off when en is low} 1580 100 0 0 0.2 0.2 {}
N 500 300 560 300 {}
N 560 300 980 300 {}
C {lab_wire.sym} 560 300 0 0 {name=l22 lab=ref}
N 240 520 280 520 {}
N 280 520 1080 520 {}
N 1020 330 1020 400 {}
N 1020 400 1070 400 {}
N 1070 400 1120 400 {}
N 1120 400 1200 400 {}
N 1200 400 1200 330 {}
C {lab_wire.sym} 1070 400 0 0 {name=l23 lab=ota}
N 1120 490 1120 400 {}
N 1120 550 1120 900 {}
N 1060 120 1110 120 {}
N 1110 120 1160 120 {}
N 1020 150 1020 200 {}
N 1020 200 1020 270 {}
N 1020 200 1060 200 {}
N 1060 200 1110 200 {}
N 1110 200 1110 120 {}
C {lab_wire.sym} 1060 200 0 0 {name=l24 lab=da}
N 1200 150 1200 210 {}
N 1200 210 1200 270 {}
N 1020 90 1020 0 {}
N 1200 90 1200 0 {}
N 1300 90 1300 0 {}
N 1500 90 1500 0 {}
N 1200 210 1250 210 {}
N 1250 210 1300 210 {}
N 1300 210 1300 150 {}
C {lab_wire.sym} 1250 210 0 0 {name=l25 lab=pg}
N 1500 150 1500 210 {}
N 1300 210 1500 210 {}
N 1500 210 2480 210 {}
N 2480 210 2480 120 {}
N 2480 120 2500 120 {}
C {sg13g2_pr/rppd.sym} 1450 320 2 0 {name=R6 w=0.5e-6 l=93.75e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {mix: 5 uA, a 2.5% load on the replica
that the target absorbs} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 480 2 0 {name=R5 w=0.5e-6 l=21.3e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {mix: u takes about 19% of the tail Vgs, so the swing rises where the tails are slow} 1150 580 0 0 0.2 0.2 {}
N 1450 290 1450 260 {}
N 1450 350 1450 400 {}
N 1450 400 1450 450 {}
N 1450 400 1370 400 {}
N 1370 400 1280 400 {}
N 1280 400 1280 300 {}
N 1280 300 1240 300 {}
C {lab_wire.sym} 1370 400 0 0 {name=l26 lab=u}
C {sg13g2_pr/rppd.sym} 1700 480 0 0 {name=R2 w=0.5e-6 l=5.15e-6 m=2 model=rppd body=vss spiceprefix=X b=0}
T {replica load: two CML loads in parallel,
drop is half the swing at the tail current} 1790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 620 0 0 {name=M12 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 620 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1700 620 0 1 {name=l28 lab=vss}
T {replica of the on pair device,
so the tail sees the same drain voltage} 1790 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 740 0 1 {name=M13 w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 740 0 0 {name=l29 lab=vss}
T {replica tail: the same device as every tail, so they mirror it 1:1} 1760 765 0 0 0.2 0.2 {}
N 1700 450 1700 420 {}
C {lab_pin.sym} 1700 420 0 1 {name=l30 lab=vdd}
N 1700 510 1700 540 {}
N 1700 540 1700 590 {}
N 1450 510 1450 540 {}
N 1450 540 1580 540 {}
N 1580 540 1700 540 {}
C {lab_wire.sym} 1580 540 0 0 {name=l31 lab=x}
N 1700 650 1700 680 {}
N 1700 680 1700 710 {}
C {lab_wire.sym} 1700 680 0 0 {name=l32 lab=rs}
N 1700 770 1700 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 120 0 0 {name=M15 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 120 0 1 {name=l33 lab=vdd}
T {tail line driver: 2.5 times M10 for 50 uA,
so the OTA output sits at its own mirror voltage} 2640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 420 0 0 {name=M16 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 420 0 1 {name=l34 lab=vss}
T {diode: quarter of a tail at 50 uA,
holds the tail line at low impedance} 2570 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 420 0 1 {name=M11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 420 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 2880 420 0 0 {name=l36 lab=vss}
T {pulls the tail line to vss when en is low, cutting every tail} 2950 460 0 0 0.2 0.2 {}
N 2540 90 2540 0 {}
N 2540 150 2540 260 {}
N 2540 260 2540 340 {}
N 2540 340 2540 390 {}
N 2540 260 3000 260 {}
N 2540 260 2200 260 {}
N 2200 260 1450 260 {}
N 2200 260 2200 740 {}
N 2200 740 1740 740 {}
N 2540 340 2460 340 {}
N 2460 340 2460 420 {}
N 2460 420 2500 420 {}
N 2880 390 2880 340 {}
N 2880 340 2540 340 {}
N 2540 450 2540 900 {}
N 2880 450 2880 900 {}
N -500 0 -280 0 {}
N -280 0 200 0 {}
N 200 0 500 0 {}
N 500 0 1020 0 {}
N 1020 0 1200 0 {}
N 1200 0 1300 0 {}
N 1300 0 1500 0 {}
N 1500 0 2540 0 {}
N -500 900 -280 900 {}
N -280 900 -40 900 {}
N -40 900 200 900 {}
N 200 900 1120 900 {}
N 1120 900 1700 900 {}
N 1700 900 2540 900 {}
N 2540 900 2880 900 {}
C {sg13g2_pr/cap_cpara.sym} 2960 320 0 0 {name=CWibias model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 2960 350 0 0 {name=l37 lab=vss}
N 2960 260 2960 290 {}
T {wire: about 150 um of Metal3 to dqs_rx and the line's bias pin,
0.15 fF/um. The line's own spine is in its extraction.} 2975 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 160 2 0 {name=CWpg model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 130 0 0 {name=l38 lab=vss}
N 2000 210 2000 190 {}
T {wire: about 40 um of Metal2 to C1, M15 and M17} 2020 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 590 0 0 {name=CWnb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 620 0 0 {name=l39 lab=vss}
N 400 520 400 560 {}
T {wire: about 30 um of Metal2 to the OTA tail} 420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 250 2 0 {name=CWref model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
N 800 300 800 280 {}
T {wire: about 20 um of Metal2, matched to u} 820 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 460 0 0 {name=CWu model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l41 lab=vss}
N 1320 400 1320 430 {}
T {wire: as ref} 1335 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 260 0 0 {name=CWda model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 290 0 0 {name=l42 lab=vss}
N 1080 200 1080 230 {}
T {wire: about 15 um of Metal1} 1090 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 600 0 0 {name=CWx model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l43 lab=vss}
N 1520 540 1520 570 {}
T {wire: about 15 um of Metal2 across the replica resistors} 1530 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 320 0 0 {name=CWenb model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -240 350 0 0 {name=l44 lab=vss}
N -240 260 -240 290 {}
T {wire: about 60 um of Metal2 to M3, M5 and the pull-down M11} -220 370 0 0 0.2 0.2 {}
