v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mckp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drives 6.7 um of tails and resets in about 30 ps} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=Mckn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=vss}
T {half the pmos, balanced edges} 70 90 0 0 0.2 0.2 {}
T {nmos double tail, resolves ref 0.5 to 0.9 V} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mnt1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=tn}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=vss}
T {small tail: slows fa/fb at high ref so the hold release keeps the input difference} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 110 0 0 {name=Mna l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 80 0 1 {name=l13 lab=fa}
C {lab_pin.sym} 680 110 0 0 {name=l14 lab=in}
C {lab_pin.sym} 720 140 0 1 {name=l15 lab=tn}
C {lab_pin.sym} 720 110 0 1 {name=l16 lab=vss}
T {input pair: gain against 0.6 um tail, low offset} 770 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=Mnb l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l17 lab=fb}
C {lab_pin.sym} 680 220 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 720 250 0 1 {name=l19 lab=tn}
C {lab_pin.sym} 720 220 0 1 {name=l20 lab=vss}
T {matches Mna} 770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 330 0 0 {name=Mnpa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 300 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 330 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 720 360 0 1 {name=l23 lab=fa}
C {lab_pin.sym} 720 330 0 1 {name=l24 lab=vdd}
T {precharge within the 500 ps low phase} 770 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=Mnpb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 440 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 720 470 0 1 {name=l27 lab=fb}
C {lab_pin.sym} 720 440 0 1 {name=l28 lab=vdd}
T {matches Mnpa} 770 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=Mnt2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 550 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 720 580 0 1 {name=l31 lab=tn2}
C {lab_pin.sym} 720 550 0 1 {name=l32 lab=vdd}
T {latch tail: regeneration speed at ss} 770 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=Mnlpa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l33 lab=tn2}
C {lab_pin.sym} 680 660 0 0 {name=l34 lab=ob}
C {lab_pin.sym} 720 690 0 1 {name=l35 lab=oa}
C {lab_pin.sym} 720 660 0 1 {name=l36 lab=vdd}
T {latch pmos, sets regeneration gm} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 770 0 0 {name=Mnlpb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 740 0 1 {name=l37 lab=tn2}
C {lab_pin.sym} 680 770 0 0 {name=l38 lab=oa}
C {lab_pin.sym} 720 800 0 1 {name=l39 lab=ob}
C {lab_pin.sym} 720 770 0 1 {name=l40 lab=vdd}
T {matches Mnlpa} 770 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=Mnlna l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l41 lab=oa}
C {lab_pin.sym} 680 880 0 0 {name=l42 lab=ob}
C {lab_pin.sym} 720 910 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 880 0 1 {name=l44 lab=vss}
T {latch nmos, restores the losing side to 0} 770 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 990 0 0 {name=Mnlnb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 960 0 1 {name=l45 lab=ob}
C {lab_pin.sym} 680 990 0 0 {name=l46 lab=oa}
C {lab_pin.sym} 720 1020 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 990 0 1 {name=l48 lab=vss}
T {matches Mnlna} 770 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=Mnha l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l49 lab=oa}
C {lab_pin.sym} 680 1100 0 0 {name=l50 lab=fa}
C {lab_pin.sym} 720 1130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 1100 0 1 {name=l52 lab=vss}
T {hold: releases oa as fa falls; small to limit crowbar current} 770 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1210 0 0 {name=Mnhb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1180 0 1 {name=l53 lab=ob}
C {lab_pin.sym} 680 1210 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 720 1240 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 1210 0 1 {name=l56 lab=vss}
T {matches Mnha} 770 1190 0 0 0.2 0.2 {}
T {pmos double tail, resolves ref 0.3 to 0.7 V} 1560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mpt1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 1620 30 0 1 {name=l59 lab=tp}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=vdd}
T {stage 1 tail, sized for ga/gb integration time} 1670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 110 0 0 {name=Mpa l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 80 0 1 {name=l61 lab=tp}
C {lab_pin.sym} 1580 110 0 0 {name=l62 lab=in}
C {lab_pin.sym} 1620 140 0 1 {name=l63 lab=ga}
C {lab_pin.sym} 1620 110 0 1 {name=l64 lab=tp}
T {input pair in its own well on tp, no body effect} 1670 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=Mpb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l65 lab=tp}
C {lab_pin.sym} 1580 220 0 0 {name=l66 lab=ref}
C {lab_pin.sym} 1620 250 0 1 {name=l67 lab=gb}
C {lab_pin.sym} 1620 220 0 1 {name=l68 lab=tp}
T {matches Mpa} 1670 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 330 0 0 {name=Mpra l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 300 0 1 {name=l69 lab=ga}
C {lab_pin.sym} 1580 330 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1620 360 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l72 lab=vss}
T {reset to 0 within the low phase} 1670 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=Mprb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l73 lab=gb}
C {lab_pin.sym} 1580 440 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1620 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 440 0 1 {name=l76 lab=vss}
T {matches Mpra} 1670 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 550 0 0 {name=Mpt2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 520 0 1 {name=l77 lab=tp2}
C {lab_pin.sym} 1580 550 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1620 580 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 550 0 1 {name=l80 lab=vss}
T {latch tail: regeneration speed at ss} 1670 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=Mplna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l81 lab=ua}
C {lab_pin.sym} 1580 660 0 0 {name=l82 lab=ub}
C {lab_pin.sym} 1620 690 0 1 {name=l83 lab=tp2}
C {lab_pin.sym} 1620 660 0 1 {name=l84 lab=vss}
T {latch nmos, sets regeneration gm} 1670 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 770 0 0 {name=Mplnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 740 0 1 {name=l85 lab=ub}
C {lab_pin.sym} 1580 770 0 0 {name=l86 lab=ua}
C {lab_pin.sym} 1620 800 0 1 {name=l87 lab=tp2}
C {lab_pin.sym} 1620 770 0 1 {name=l88 lab=vss}
T {matches Mplna} 1670 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=Mplpa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 880 0 0 {name=l90 lab=ub}
C {lab_pin.sym} 1620 910 0 1 {name=l91 lab=ua}
C {lab_pin.sym} 1620 880 0 1 {name=l92 lab=vdd}
T {latch pmos, restores the losing side to vdd} 1670 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 990 0 0 {name=Mplpb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 960 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1580 990 0 0 {name=l94 lab=ua}
C {lab_pin.sym} 1620 1020 0 1 {name=l95 lab=ub}
C {lab_pin.sym} 1620 990 0 1 {name=l96 lab=vdd}
T {matches Mplpa} 1670 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=Mpha l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 1100 0 0 {name=l98 lab=ga}
C {lab_pin.sym} 1620 1130 0 1 {name=l99 lab=ua}
C {lab_pin.sym} 1620 1100 0 1 {name=l100 lab=vdd}
T {hold: releases ua as ga rises; small to limit crowbar current} 1670 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1210 0 0 {name=Mphb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1180 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 1210 0 0 {name=l102 lab=gb}
C {lab_pin.sym} 1620 1240 0 1 {name=l103 lab=ub}
C {lab_pin.sym} 1620 1210 0 1 {name=l104 lab=vdd}
T {matches Mpha} 1670 1190 0 0 0.2 0.2 {}
T {output inverters, light load on the latch nodes} 2460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=Mioaip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l106 lab=oa}
C {lab_pin.sym} 2520 30 0 1 {name=l107 lab=oai}
C {lab_pin.sym} 2520 0 0 1 {name=l108 lab=vdd}
T {isolates oa from the SR latch state} 2570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 110 0 0 {name=Mioain l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 80 0 1 {name=l109 lab=oai}
C {lab_pin.sym} 2480 110 0 0 {name=l110 lab=oa}
C {lab_pin.sym} 2520 140 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2520 110 0 1 {name=l112 lab=vss}
T {light load on the latch node} 2570 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 220 0 0 {name=Miobip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2480 220 0 0 {name=l114 lab=ob}
C {lab_pin.sym} 2520 250 0 1 {name=l115 lab=obi}
C {lab_pin.sym} 2520 220 0 1 {name=l116 lab=vdd}
T {matches oa side} 2570 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 330 0 0 {name=Miobin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 300 0 1 {name=l117 lab=obi}
C {lab_pin.sym} 2480 330 0 0 {name=l118 lab=ob}
C {lab_pin.sym} 2520 360 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2520 330 0 1 {name=l120 lab=vss}
T {light load on the latch node} 2570 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 440 0 0 {name=Miuaip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 410 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2480 440 0 0 {name=l122 lab=ua}
C {lab_pin.sym} 2520 470 0 1 {name=l123 lab=uai}
C {lab_pin.sym} 2520 440 0 1 {name=l124 lab=vdd}
T {isolates ua from the SR latch state} 2570 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 550 0 0 {name=Miuain l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 520 0 1 {name=l125 lab=uai}
C {lab_pin.sym} 2480 550 0 0 {name=l126 lab=ua}
C {lab_pin.sym} 2520 580 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2520 550 0 1 {name=l128 lab=vss}
T {light load on the latch node} 2570 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 660 0 0 {name=Miubip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2480 660 0 0 {name=l130 lab=ub}
C {lab_pin.sym} 2520 690 0 1 {name=l131 lab=ubi}
C {lab_pin.sym} 2520 660 0 1 {name=l132 lab=vdd}
T {matches ua side} 2570 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 770 0 0 {name=Miubin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 740 0 1 {name=l133 lab=ubi}
C {lab_pin.sym} 2480 770 0 0 {name=l134 lab=ub}
C {lab_pin.sym} 2520 800 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2520 770 0 1 {name=l136 lab=vss}
T {light load on the latch node} 2570 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 880 0 0 {name=Mioajp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 850 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2480 880 0 0 {name=l138 lab=oai}
C {lab_pin.sym} 2520 910 0 1 {name=l139 lab=oaj}
C {lab_pin.sym} 2520 880 0 1 {name=l140 lab=vdd}
T {second phase for the opposite latch side} 2570 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 990 0 0 {name=Mioajn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 960 0 1 {name=l141 lab=oaj}
C {lab_pin.sym} 2480 990 0 0 {name=l142 lab=oai}
C {lab_pin.sym} 2520 1020 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2520 990 0 1 {name=l144 lab=vss}
T {minimum that keeps its edge near 30 ps} 2570 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1100 0 0 {name=Miobjp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2480 1100 0 0 {name=l146 lab=obi}
C {lab_pin.sym} 2520 1130 0 1 {name=l147 lab=obj}
C {lab_pin.sym} 2520 1100 0 1 {name=l148 lab=vdd}
T {second phase for the opposite latch side} 2570 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1210 0 0 {name=Miobjn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1180 0 1 {name=l149 lab=obj}
C {lab_pin.sym} 2480 1210 0 0 {name=l150 lab=obi}
C {lab_pin.sym} 2520 1240 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2520 1210 0 1 {name=l152 lab=vss}
T {minimum that keeps its edge near 30 ps} 2570 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1320 0 0 {name=Miuajp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1290 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2480 1320 0 0 {name=l154 lab=uai}
C {lab_pin.sym} 2520 1350 0 1 {name=l155 lab=uaj}
C {lab_pin.sym} 2520 1320 0 1 {name=l156 lab=vdd}
T {second phase for the opposite latch side} 2570 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1430 0 0 {name=Miuajn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1400 0 1 {name=l157 lab=uaj}
C {lab_pin.sym} 2480 1430 0 0 {name=l158 lab=uai}
C {lab_pin.sym} 2520 1460 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2520 1430 0 1 {name=l160 lab=vss}
T {minimum that keeps its edge near 30 ps} 2570 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1540 0 0 {name=Miubjp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1510 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2480 1540 0 0 {name=l162 lab=ubi}
C {lab_pin.sym} 2520 1570 0 1 {name=l163 lab=ubj}
C {lab_pin.sym} 2520 1540 0 1 {name=l164 lab=vdd}
T {second phase for the opposite latch side} 2570 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1650 0 0 {name=Miubjn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1620 0 1 {name=l165 lab=ubj}
C {lab_pin.sym} 2480 1650 0 0 {name=l166 lab=ubi}
C {lab_pin.sym} 2520 1680 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2520 1650 0 1 {name=l168 lab=vss}
T {minimum that keeps its edge near 30 ps} 2570 1630 0 0 0.2 0.2 {}
T {SR latch: both outputs driven by whichever half decides} 3360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=Msqa l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=l170 lab=oai}
C {lab_pin.sym} 3420 30 0 1 {name=l171 lab=q}
C {lab_pin.sym} 3420 0 0 1 {name=l172 lab=vdd}
T {sets q: about 3x the strength of the keeper nmos} 3470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 110 0 0 {name=Msqb l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 80 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 3380 110 0 0 {name=l174 lab=ubj}
C {lab_pin.sym} 3420 140 0 1 {name=l175 lab=q}
C {lab_pin.sym} 3420 110 0 1 {name=l176 lab=vdd}
T {as Msqa} 3470 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 220 0 0 {name=Msba l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 190 0 1 {name=l177 lab=qb}
C {lab_pin.sym} 3380 220 0 0 {name=l178 lab=ubi}
C {lab_pin.sym} 3420 250 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3420 220 0 1 {name=l180 lab=vss}
T {clears qb: about 6x the strength of the keeper pmos} 3470 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 330 0 0 {name=Msbb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 300 0 1 {name=l181 lab=qb}
C {lab_pin.sym} 3380 330 0 0 {name=l182 lab=oaj}
C {lab_pin.sym} 3420 360 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3420 330 0 1 {name=l184 lab=vss}
T {as Msba} 3470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 440 0 0 {name=Mrba l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 410 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3380 440 0 0 {name=l186 lab=obi}
C {lab_pin.sym} 3420 470 0 1 {name=l187 lab=qb}
C {lab_pin.sym} 3420 440 0 1 {name=l188 lab=vdd}
T {sets qb, as Msqa} 3470 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 550 0 0 {name=Mrbb l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 520 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3380 550 0 0 {name=l190 lab=uaj}
C {lab_pin.sym} 3420 580 0 1 {name=l191 lab=qb}
C {lab_pin.sym} 3420 550 0 1 {name=l192 lab=vdd}
T {as Msqa} 3470 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 660 0 0 {name=Mrqa l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l193 lab=q}
C {lab_pin.sym} 3380 660 0 0 {name=l194 lab=uai}
C {lab_pin.sym} 3420 690 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3420 660 0 1 {name=l196 lab=vss}
T {clears q, as Msba} 3470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 770 0 0 {name=Mrqb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 740 0 1 {name=l197 lab=q}
C {lab_pin.sym} 3380 770 0 0 {name=l198 lab=obj}
C {lab_pin.sym} 3420 800 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3420 770 0 1 {name=l200 lab=vss}
T {as Msba} 3470 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 880 0 0 {name=Mkqp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 850 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 3380 880 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 3420 910 0 1 {name=l203 lab=q}
C {lab_pin.sym} 3420 880 0 1 {name=l204 lab=vdd}
T {keeper: holds q for the strobe period, weak so the set wins} 3470 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 990 0 0 {name=Mkqn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 960 0 1 {name=l205 lab=q}
C {lab_pin.sym} 3380 990 0 0 {name=l206 lab=qb}
C {lab_pin.sym} 3420 1020 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3420 990 0 1 {name=l208 lab=vss}
T {keeper, weak} 3470 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1100 0 0 {name=Mkbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1070 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 3380 1100 0 0 {name=l210 lab=q}
C {lab_pin.sym} 3420 1130 0 1 {name=l211 lab=qb}
C {lab_pin.sym} 3420 1100 0 1 {name=l212 lab=vdd}
T {keeper, as Mkqp} 3470 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1210 0 0 {name=Mkbn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1180 0 1 {name=l213 lab=qb}
C {lab_pin.sym} 3380 1210 0 0 {name=l214 lab=q}
C {lab_pin.sym} 3420 1240 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3420 1210 0 1 {name=l216 lab=vss}
T {keeper, weak} 3470 1190 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p217 lab=in}
C {ipin.sym} -400 40 0 0 {name=p218 lab=ref}
C {ipin.sym} -400 80 0 0 {name=p219 lab=clk}
C {opin.sym} -400 120 0 0 {name=p220 lab=q}
C {opin.sym} -400 160 0 0 {name=p221 lab=qb}
C {iopin.sym} -400 200 0 0 {name=p222 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p223 lab=vss}
