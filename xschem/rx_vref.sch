v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {code complements} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mcb0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=codeb0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static, minimum} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=Mcb0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=codeb0}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=vss}
T {static, minimum} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mcb1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=code1}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=codeb1}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {static, minimum} 370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 110 0 0 {name=Mcb1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 1 {name=l13 lab=codeb1}
C {lab_pin.sym} 280 110 0 0 {name=l14 lab=code1}
C {lab_pin.sym} 320 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 110 0 1 {name=l16 lab=vss}
T {static, minimum} 370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mcb2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=code2}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=codeb2}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {static, minimum} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 110 0 0 {name=Mcb2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 80 0 1 {name=l21 lab=codeb2}
C {lab_pin.sym} 580 110 0 0 {name=l22 lab=code2}
C {lab_pin.sym} 620 140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l24 lab=vss}
T {static, minimum} 670 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mcb3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=code3}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=codeb3}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
T {static, minimum} 970 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 110 0 0 {name=Mcb3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 80 0 1 {name=l29 lab=codeb3}
C {lab_pin.sym} 880 110 0 0 {name=l30 lab=code3}
C {lab_pin.sym} 920 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 110 0 1 {name=l32 lab=vss}
T {static, minimum} 970 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mcb4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=code4}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=codeb4}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
T {static, minimum} 1270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 110 0 0 {name=Mcb4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 80 0 1 {name=l37 lab=codeb4}
C {lab_pin.sym} 1180 110 0 0 {name=l38 lab=code4}
C {lab_pin.sym} 1220 140 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 110 0 1 {name=l40 lab=vss}
T {static, minimum} 1270 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mcb5p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=code5}
C {lab_pin.sym} 1520 30 0 1 {name=l43 lab=codeb5}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
T {static, minimum} 1570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 110 0 0 {name=Mcb5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 80 0 1 {name=l45 lab=codeb5}
C {lab_pin.sym} 1480 110 0 0 {name=l46 lab=code5}
C {lab_pin.sym} 1520 140 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 110 0 1 {name=l48 lab=vss}
T {static, minimum} 1570 90 0 0 0.2 0.2 {}
T {ladder: 31.5 units, 63 units of 9.52 mV, 31.5 units} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rbot w=1e-6 l=39.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l49 lab=tap[0]}
C {lab_pin.sym} 0 430 0 1 {name=l50 lab=vss}
T {0.30 V at code 0: 31.5 units including the end resistance} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Runit[62:0] w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l51 lab=tap[63:1]}
C {lab_pin.sym} 400 430 0 1 {name=l52 lab=tap[62:0]}
T {unit: 327 ohm, 29 uA in the string at tt} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rtop w=1e-6 l=39.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 800 430 0 1 {name=l54 lab=tap[63]}
T {0.90 V at code 63, as Rbot} 840 380 0 0 0.2 0.2 {}
T {select tree, code0 at the taps} -40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mne0[31:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l55 lab=node1[31],node1[30],node1[29],node1[28],node1[27],node1[26],node1[25],node1[24],node1[23],node1[22],node1[21],node1[20],node1[19],node1[18],node1[17],node1[16],node1[15],node1[14],node1[13],node1[12],node1[11],node1[10],node1[9],node1[8],node1[7],node1[6],node1[5],node1[4],node1[3],node1[2],node1[1],node1[0]}
C {lab_pin.sym} -20 700 0 0 {name=l56 lab=codeb0}
C {lab_pin.sym} 20 730 0 1 {name=l57 lab=tap[62],tap[60],tap[58],tap[56],tap[54],tap[52],tap[50],tap[48],tap[46],tap[44],tap[42],tap[40],tap[38],tap[36],tap[34],tap[32],tap[30],tap[28],tap[26],tap[24],tap[22],tap[20],tap[18],tap[16],tap[14],tap[12],tap[10],tap[8],tap[6],tap[4],tap[2],tap[0]}
C {lab_pin.sym} 20 700 0 1 {name=l58 lab=vss}
T {even tap, nmos half: half an LSB in 1.1 us at ss after the code 31 to 32 step} 70 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 810 0 0 {name=Mpe0[31:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l59 lab=node1[31],node1[30],node1[29],node1[28],node1[27],node1[26],node1[25],node1[24],node1[23],node1[22],node1[21],node1[20],node1[19],node1[18],node1[17],node1[16],node1[15],node1[14],node1[13],node1[12],node1[11],node1[10],node1[9],node1[8],node1[7],node1[6],node1[5],node1[4],node1[3],node1[2],node1[1],node1[0]}
C {lab_pin.sym} -20 810 0 0 {name=l60 lab=code0}
C {lab_pin.sym} 20 840 0 1 {name=l61 lab=tap[62],tap[60],tap[58],tap[56],tap[54],tap[52],tap[50],tap[48],tap[46],tap[44],tap[42],tap[40],tap[38],tap[36],tap[34],tap[32],tap[30],tap[28],tap[26],tap[24],tap[22],tap[20],tap[18],tap[16],tap[14],tap[12],tap[10],tap[8],tap[6],tap[4],tap[2],tap[0]}
C {lab_pin.sym} 20 810 0 1 {name=l62 lab=vdd}
T {even tap, pmos half for taps above 0.6 V} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=Mno0[31:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l63 lab=node1[31],node1[30],node1[29],node1[28],node1[27],node1[26],node1[25],node1[24],node1[23],node1[22],node1[21],node1[20],node1[19],node1[18],node1[17],node1[16],node1[15],node1[14],node1[13],node1[12],node1[11],node1[10],node1[9],node1[8],node1[7],node1[6],node1[5],node1[4],node1[3],node1[2],node1[1],node1[0]}
C {lab_pin.sym} -20 920 0 0 {name=l64 lab=code0}
C {lab_pin.sym} 20 950 0 1 {name=l65 lab=tap[63],tap[61],tap[59],tap[57],tap[55],tap[53],tap[51],tap[49],tap[47],tap[45],tap[43],tap[41],tap[39],tap[37],tap[35],tap[33],tap[31],tap[29],tap[27],tap[25],tap[23],tap[21],tap[19],tap[17],tap[15],tap[13],tap[11],tap[9],tap[7],tap[5],tap[3],tap[1]}
C {lab_pin.sym} 20 920 0 1 {name=l66 lab=vss}
T {odd tap, as even} 70 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1030 0 0 {name=Mpo0[31:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l67 lab=node1[31],node1[30],node1[29],node1[28],node1[27],node1[26],node1[25],node1[24],node1[23],node1[22],node1[21],node1[20],node1[19],node1[18],node1[17],node1[16],node1[15],node1[14],node1[13],node1[12],node1[11],node1[10],node1[9],node1[8],node1[7],node1[6],node1[5],node1[4],node1[3],node1[2],node1[1],node1[0]}
C {lab_pin.sym} -20 1030 0 0 {name=l68 lab=codeb0}
C {lab_pin.sym} 20 1060 0 1 {name=l69 lab=tap[63],tap[61],tap[59],tap[57],tap[55],tap[53],tap[51],tap[49],tap[47],tap[45],tap[43],tap[41],tap[39],tap[37],tap[35],tap[33],tap[31],tap[29],tap[27],tap[25],tap[23],tap[21],tap[19],tap[17],tap[15],tap[13],tap[11],tap[9],tap[7],tap[5],tap[3],tap[1]}
C {lab_pin.sym} 20 1030 0 1 {name=l70 lab=vdd}
T {odd tap, as even} 70 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Mne1[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l71 lab=node2[15],node2[14],node2[13],node2[12],node2[11],node2[10],node2[9],node2[8],node2[7],node2[6],node2[5],node2[4],node2[3],node2[2],node2[1],node2[0]}
C {lab_pin.sym} 580 700 0 0 {name=l72 lab=codeb1}
C {lab_pin.sym} 620 730 0 1 {name=l73 lab=node1[30],node1[28],node1[26],node1[24],node1[22],node1[20],node1[18],node1[16],node1[14],node1[12],node1[10],node1[8],node1[6],node1[4],node1[2],node1[0]}
C {lab_pin.sym} 620 700 0 1 {name=l74 lab=vss}
T {even tap, nmos half: half an LSB in 1.1 us at ss after the code 31 to 32 step} 670 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 810 0 0 {name=Mpe1[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l75 lab=node2[15],node2[14],node2[13],node2[12],node2[11],node2[10],node2[9],node2[8],node2[7],node2[6],node2[5],node2[4],node2[3],node2[2],node2[1],node2[0]}
C {lab_pin.sym} 580 810 0 0 {name=l76 lab=code1}
C {lab_pin.sym} 620 840 0 1 {name=l77 lab=node1[30],node1[28],node1[26],node1[24],node1[22],node1[20],node1[18],node1[16],node1[14],node1[12],node1[10],node1[8],node1[6],node1[4],node1[2],node1[0]}
C {lab_pin.sym} 620 810 0 1 {name=l78 lab=vdd}
T {even tap, pmos half for taps above 0.6 V} 670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=Mno1[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l79 lab=node2[15],node2[14],node2[13],node2[12],node2[11],node2[10],node2[9],node2[8],node2[7],node2[6],node2[5],node2[4],node2[3],node2[2],node2[1],node2[0]}
C {lab_pin.sym} 580 920 0 0 {name=l80 lab=code1}
C {lab_pin.sym} 620 950 0 1 {name=l81 lab=node1[31],node1[29],node1[27],node1[25],node1[23],node1[21],node1[19],node1[17],node1[15],node1[13],node1[11],node1[9],node1[7],node1[5],node1[3],node1[1]}
C {lab_pin.sym} 620 920 0 1 {name=l82 lab=vss}
T {odd tap, as even} 670 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1030 0 0 {name=Mpo1[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1000 0 1 {name=l83 lab=node2[15],node2[14],node2[13],node2[12],node2[11],node2[10],node2[9],node2[8],node2[7],node2[6],node2[5],node2[4],node2[3],node2[2],node2[1],node2[0]}
C {lab_pin.sym} 580 1030 0 0 {name=l84 lab=codeb1}
C {lab_pin.sym} 620 1060 0 1 {name=l85 lab=node1[31],node1[29],node1[27],node1[25],node1[23],node1[21],node1[19],node1[17],node1[15],node1[13],node1[11],node1[9],node1[7],node1[5],node1[3],node1[1]}
C {lab_pin.sym} 620 1030 0 1 {name=l86 lab=vdd}
T {odd tap, as even} 670 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=Mne2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l87 lab=node3[7],node3[6],node3[5],node3[4],node3[3],node3[2],node3[1],node3[0]}
C {lab_pin.sym} 1180 700 0 0 {name=l88 lab=codeb2}
C {lab_pin.sym} 1220 730 0 1 {name=l89 lab=node2[14],node2[12],node2[10],node2[8],node2[6],node2[4],node2[2],node2[0]}
C {lab_pin.sym} 1220 700 0 1 {name=l90 lab=vss}
T {even tap, nmos half: half an LSB in 1.1 us at ss after the code 31 to 32 step} 1270 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 810 0 0 {name=Mpe2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l91 lab=node3[7],node3[6],node3[5],node3[4],node3[3],node3[2],node3[1],node3[0]}
C {lab_pin.sym} 1180 810 0 0 {name=l92 lab=code2}
C {lab_pin.sym} 1220 840 0 1 {name=l93 lab=node2[14],node2[12],node2[10],node2[8],node2[6],node2[4],node2[2],node2[0]}
C {lab_pin.sym} 1220 810 0 1 {name=l94 lab=vdd}
T {even tap, pmos half for taps above 0.6 V} 1270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=Mno2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l95 lab=node3[7],node3[6],node3[5],node3[4],node3[3],node3[2],node3[1],node3[0]}
C {lab_pin.sym} 1180 920 0 0 {name=l96 lab=code2}
C {lab_pin.sym} 1220 950 0 1 {name=l97 lab=node2[15],node2[13],node2[11],node2[9],node2[7],node2[5],node2[3],node2[1]}
C {lab_pin.sym} 1220 920 0 1 {name=l98 lab=vss}
T {odd tap, as even} 1270 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1030 0 0 {name=Mpo2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1000 0 1 {name=l99 lab=node3[7],node3[6],node3[5],node3[4],node3[3],node3[2],node3[1],node3[0]}
C {lab_pin.sym} 1180 1030 0 0 {name=l100 lab=codeb2}
C {lab_pin.sym} 1220 1060 0 1 {name=l101 lab=node2[15],node2[13],node2[11],node2[9],node2[7],node2[5],node2[3],node2[1]}
C {lab_pin.sym} 1220 1030 0 1 {name=l102 lab=vdd}
T {odd tap, as even} 1270 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=Mne3[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l103 lab=node4[3],node4[2],node4[1],node4[0]}
C {lab_pin.sym} 1780 700 0 0 {name=l104 lab=codeb3}
C {lab_pin.sym} 1820 730 0 1 {name=l105 lab=node3[6],node3[4],node3[2],node3[0]}
C {lab_pin.sym} 1820 700 0 1 {name=l106 lab=vss}
T {even tap, nmos half: half an LSB in 1.1 us at ss after the code 31 to 32 step} 1870 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 810 0 0 {name=Mpe3[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l107 lab=node4[3],node4[2],node4[1],node4[0]}
C {lab_pin.sym} 1780 810 0 0 {name=l108 lab=code3}
C {lab_pin.sym} 1820 840 0 1 {name=l109 lab=node3[6],node3[4],node3[2],node3[0]}
C {lab_pin.sym} 1820 810 0 1 {name=l110 lab=vdd}
T {even tap, pmos half for taps above 0.6 V} 1870 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=Mno3[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 890 0 1 {name=l111 lab=node4[3],node4[2],node4[1],node4[0]}
C {lab_pin.sym} 1780 920 0 0 {name=l112 lab=code3}
C {lab_pin.sym} 1820 950 0 1 {name=l113 lab=node3[7],node3[5],node3[3],node3[1]}
C {lab_pin.sym} 1820 920 0 1 {name=l114 lab=vss}
T {odd tap, as even} 1870 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1030 0 0 {name=Mpo3[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1000 0 1 {name=l115 lab=node4[3],node4[2],node4[1],node4[0]}
C {lab_pin.sym} 1780 1030 0 0 {name=l116 lab=codeb3}
C {lab_pin.sym} 1820 1060 0 1 {name=l117 lab=node3[7],node3[5],node3[3],node3[1]}
C {lab_pin.sym} 1820 1030 0 1 {name=l118 lab=vdd}
T {odd tap, as even} 1870 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=Mne4[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l119 lab=node5[1],node5[0]}
C {lab_pin.sym} 2380 700 0 0 {name=l120 lab=codeb4}
C {lab_pin.sym} 2420 730 0 1 {name=l121 lab=node4[2],node4[0]}
C {lab_pin.sym} 2420 700 0 1 {name=l122 lab=vss}
T {even tap, nmos half: half an LSB in 1.1 us at ss after the code 31 to 32 step} 2470 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 810 0 0 {name=Mpe4[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 1 {name=l123 lab=node5[1],node5[0]}
C {lab_pin.sym} 2380 810 0 0 {name=l124 lab=code4}
C {lab_pin.sym} 2420 840 0 1 {name=l125 lab=node4[2],node4[0]}
C {lab_pin.sym} 2420 810 0 1 {name=l126 lab=vdd}
T {even tap, pmos half for taps above 0.6 V} 2470 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 920 0 0 {name=Mno4[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 890 0 1 {name=l127 lab=node5[1],node5[0]}
C {lab_pin.sym} 2380 920 0 0 {name=l128 lab=code4}
C {lab_pin.sym} 2420 950 0 1 {name=l129 lab=node4[3],node4[1]}
C {lab_pin.sym} 2420 920 0 1 {name=l130 lab=vss}
T {odd tap, as even} 2470 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1030 0 0 {name=Mpo4[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1000 0 1 {name=l131 lab=node5[1],node5[0]}
C {lab_pin.sym} 2380 1030 0 0 {name=l132 lab=codeb4}
C {lab_pin.sym} 2420 1060 0 1 {name=l133 lab=node4[3],node4[1]}
C {lab_pin.sym} 2420 1030 0 1 {name=l134 lab=vdd}
T {odd tap, as even} 2470 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=Mne5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l135 lab=vref}
C {lab_pin.sym} 2980 700 0 0 {name=l136 lab=codeb5}
C {lab_pin.sym} 3020 730 0 1 {name=l137 lab=node5[0]}
C {lab_pin.sym} 3020 700 0 1 {name=l138 lab=vss}
T {even tap, nmos half: half an LSB in 1.1 us at ss after the code 31 to 32 step} 3070 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 810 0 0 {name=Mpe5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 780 0 1 {name=l139 lab=vref}
C {lab_pin.sym} 2980 810 0 0 {name=l140 lab=code5}
C {lab_pin.sym} 3020 840 0 1 {name=l141 lab=node5[0]}
C {lab_pin.sym} 3020 810 0 1 {name=l142 lab=vdd}
T {even tap, pmos half for taps above 0.6 V} 3070 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 920 0 0 {name=Mno5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 890 0 1 {name=l143 lab=vref}
C {lab_pin.sym} 2980 920 0 0 {name=l144 lab=code5}
C {lab_pin.sym} 3020 950 0 1 {name=l145 lab=node5[1]}
C {lab_pin.sym} 3020 920 0 1 {name=l146 lab=vss}
T {odd tap, as even} 3070 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1030 0 0 {name=Mpo5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1000 0 1 {name=l147 lab=vref}
C {lab_pin.sym} 2980 1030 0 0 {name=l148 lab=codeb5}
C {lab_pin.sym} 3020 1060 0 1 {name=l149 lab=node5[1]}
C {lab_pin.sym} 3020 1030 0 1 {name=l150 lab=vdd}
T {odd tap, as even} 3070 1010 0 0 0.2 0.2 {}
T {decoupling} -40 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=Cdec model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 1230 0 1 {name=l151 lab=vref}
C {lab_pin.sym} 0 1290 0 1 {name=l152 lab=vss}
T {2.7 pF: ripple 1.3 mV p-p with both samplers on PRBS data at tt} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1260 0 0 {name=Cwire model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1230 0 1 {name=l153 lab=vref}
C {lab_pin.sym} 400 1290 0 1 {name=l154 lab=vss}
T {vref route to both samplers} 440 1240 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p155 lab=code5}
C {ipin.sym} -400 40 0 0 {name=p156 lab=code4}
C {ipin.sym} -400 80 0 0 {name=p157 lab=code3}
C {ipin.sym} -400 120 0 0 {name=p158 lab=code2}
C {ipin.sym} -400 160 0 0 {name=p159 lab=code1}
C {ipin.sym} -400 200 0 0 {name=p160 lab=code0}
C {opin.sym} -400 240 0 0 {name=p161 lab=vref}
C {iopin.sym} -400 280 0 0 {name=p162 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p163 lab=vss}
