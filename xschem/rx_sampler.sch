v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=Mckp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 6.7 um of tails and resets in about 30 ps} -360 -95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 110 0 0 {name=Mckn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, balanced edges} -360 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=Mnt1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small tail: slows fa and fb at high ref, so the hold release keeps the input difference} 170 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=Mna l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair: gain against a 0.6 um tail, low offset} -250 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 110 0 1 {name=Mnb l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches Mna} 240 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mnpa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge within the 500 ps low phase} -150 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 1 {name=Mnpb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mnpa} 240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -110 0 0 {name=Mnt2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch tail: regeneration speed at ss} 640 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Mnlpa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets regeneration gm} 330 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 1 {name=Mnlpb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mnlpa} 740 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 110 0 0 {name=Mnlna l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restores the losing side to 0} 440 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 110 0 1 {name=Mnlnb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches Mnlna} 660 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 110 0 0 {name=Mnha l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold: releases oa as fa falls; small to limit crowbar current} 300 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 110 0 1 {name=Mnhb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches Mnha} 830 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -110 0 0 {name=Mpt1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail sized for the ga and gb integration time} 1240 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mpa l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair in its own well on tp, no body effect} 860 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 1 {name=Mpb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mpa} 1340 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 110 0 0 {name=Mpra l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset to 0 within the low phase} 900 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 110 0 1 {name=Mprb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches Mpra} 1340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=Mpt2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch tail: regeneration speed at ss} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 110 0 0 {name=Mplna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets regeneration gm} 1440 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 110 0 1 {name=Mplnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches Mplna} 1840 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mplpa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores the losing side to vdd} 1560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 1 {name=Mplpb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mplpa} 1760 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mpha l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold: releases ua as ga rises, small to limit crowbar current} 1240 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 1 {name=Mphb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mpha} 1940 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=Mioaip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {isolates oa from the SR latch state} 2180 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 10 0 0 {name=Mioain l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 220 0 0 {name=Miobip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the oa side} 2180 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 330 0 0 {name=Miobin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 540 0 0 {name=Miuaip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {isolates ua from the SR latch state} 2180 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 650 0 0 {name=Miuain l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 860 0 0 {name=Miubip l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the ua side} 2180 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 970 0 0 {name=Miubin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=Mioajp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum that keeps its edge near 30 ps} 2540 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 10 0 0 {name=Mioajn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 220 0 0 {name=Miobjp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum that keeps its edge near 30 ps} 2540 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 330 0 0 {name=Miobjn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 540 0 0 {name=Miuajp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum that keeps its edge near 30 ps} 2540 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 650 0 0 {name=Miuajn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 860 0 0 {name=Miubjp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum that keeps its edge near 30 ps} 2540 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 970 0 0 {name=Miubjn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 0 0 0 {name=Msqa l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets q, about 3x the keeper nmos} 3390 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=Msqb l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as Msqa} 3540 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 510 0 0 {name=Msba l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears qb, as Mrqa} 3390 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 510 0 0 {name=Msbb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as Mrqa} 3540 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 400 0 0 {name=Mrba l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets qb, as Msqa} 3390 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=Mrbb l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as Msqa} 3540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 110 0 0 {name=Mrqa l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears q, about 6x the keeper pmos} 3390 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 110 0 0 {name=Mrqb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as Mrqa} 3540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3110 0 0 0 {name=Mkqp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper: holds q for the strobe period, weak so the set wins} 2910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3110 110 0 0 {name=Mkqn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, weak} 3000 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3110 400 0 0 {name=Mkbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, as Mkqp} 2910 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3110 510 0 0 {name=Mkbn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, weak} 3000 580 0 0 0.15 0.15 {}
T {clock inverter} -440 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -380 140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 110 0 1 {name=l4 lab=vss}
N -420 0 -420 55 {}
N -420 55 -420 110 {}
N -380 30 -380 55 {}
N -380 55 -380 80 {}
N -420 55 -460 55 {}
N -380 55 -340 55 {}
C {lab_pin.sym} -460 55 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -340 55 0 1 {name=l6 lab=ckb}
T {nmos first stage, resolves ref 0.5 to 0.9 V} -40 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 180 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=clk}
C {lab_pin.sym} 20 110 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 110 0 0 {name=l14 lab=in}
C {lab_pin.sym} 180 110 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l16 lab=ref}
C {lab_pin.sym} 120 250 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 120 220 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 80 220 0 0 {name=l19 lab=clk}
N 20 30 20 55 {}
N 20 55 20 80 {}
N 20 55 60 55 {}
C {lab_pin.sym} 60 55 0 1 {name=l20 lab=fa}
N 180 30 180 55 {}
N 180 55 180 80 {}
N 180 55 140 55 {}
C {lab_pin.sym} 140 55 0 0 {name=l21 lab=fb}
N 20 140 20 170 {}
N 20 170 120 170 {}
N 120 170 180 170 {}
N 180 170 180 140 {}
N 120 170 120 190 {}
T {nmos latch} 460 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -140 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 620 -110 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 580 -110 0 0 {name=l24 lab=ckb}
C {lab_pin.sym} 520 0 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 520 140 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 110 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 680 140 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 680 110 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 110 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 380 110 0 0 {name=l33 lab=fa}
C {lab_pin.sym} 780 140 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 780 110 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=l36 lab=fb}
N 620 -80 620 -60 {}
N 520 -30 520 -60 {}
N 520 -60 620 -60 {}
N 620 -60 680 -60 {}
N 680 -60 680 -30 {}
N 520 30 520 45 {}
N 520 45 520 80 {}
N 680 30 680 65 {}
N 680 65 680 80 {}
N 520 45 720 45 {}
N 720 0 720 45 {}
N 720 45 720 110 {}
N 680 65 480 65 {}
N 480 0 480 65 {}
N 480 65 480 110 {}
N 420 80 420 45 {}
N 420 45 520 45 {}
C {lab_pin.sym} 420 45 0 0 {name=l37 lab=oa}
N 780 80 780 65 {}
N 780 65 680 65 {}
C {lab_pin.sym} 780 65 0 1 {name=l38 lab=ob}
T {pmos first stage, resolves ref 0.3 to 0.7 V} 1060 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 -110 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 -110 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} 1120 0 0 1 {name=l42 lab=tp}
C {lab_pin.sym} 1080 0 0 0 {name=l43 lab=in}
C {lab_pin.sym} 1280 0 0 0 {name=l44 lab=tp}
C {lab_pin.sym} 1320 0 0 1 {name=l45 lab=ref}
C {lab_pin.sym} 1120 140 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1120 110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1080 110 0 0 {name=l48 lab=ckb}
C {lab_pin.sym} 1280 140 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1280 110 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1320 110 0 1 {name=l51 lab=ckb}
N 1220 -80 1220 -60 {}
N 1120 -30 1120 -60 {}
N 1120 -60 1220 -60 {}
N 1220 -60 1280 -60 {}
N 1280 -60 1280 -30 {}
N 1120 30 1120 55 {}
N 1120 55 1120 80 {}
N 1120 55 1160 55 {}
C {lab_pin.sym} 1160 55 0 1 {name=l52 lab=ga}
N 1280 30 1280 55 {}
N 1280 55 1280 80 {}
N 1280 55 1240 55 {}
C {lab_pin.sym} 1240 55 0 0 {name=l53 lab=gb}
T {pmos latch} 1560 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1780 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1620 110 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1780 110 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1720 220 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1680 220 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1520 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l65 lab=ga}
C {lab_pin.sym} 1880 -30 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l68 lab=gb}
N 1620 140 1620 170 {}
N 1620 170 1720 170 {}
N 1720 170 1780 170 {}
N 1780 170 1780 140 {}
N 1720 170 1720 190 {}
N 1620 30 1620 45 {}
N 1620 45 1620 80 {}
N 1780 30 1780 65 {}
N 1780 65 1780 80 {}
N 1620 45 1820 45 {}
N 1820 0 1820 45 {}
N 1820 45 1820 110 {}
N 1780 65 1580 65 {}
N 1580 0 1580 65 {}
N 1580 65 1580 110 {}
N 1520 30 1520 45 {}
N 1520 45 1620 45 {}
C {lab_pin.sym} 1520 45 0 0 {name=l69 lab=ua}
N 1880 30 1880 65 {}
N 1880 65 1780 65 {}
C {lab_pin.sym} 1880 65 0 1 {name=l70 lab=ub}
T {output inverters: light load on the latch nodes, and a second phase for the opposite SR input} 2240 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -130 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 -100 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2320 40 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2320 10 0 1 {name=l74 lab=vss}
N 2280 -100 2280 -45 {}
N 2280 -45 2280 10 {}
N 2320 -70 2320 -45 {}
N 2320 -45 2320 -20 {}
N 2280 -45 2240 -45 {}
N 2320 -45 2360 -45 {}
C {lab_pin.sym} 2240 -45 0 0 {name=l75 lab=oa}
C {lab_pin.sym} 2520 -130 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2520 -100 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2520 40 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2520 10 0 1 {name=l79 lab=vss}
N 2480 -100 2480 -45 {}
N 2480 -45 2480 10 {}
N 2520 -70 2520 -45 {}
N 2520 -45 2520 -20 {}
N 2480 -45 2440 -45 {}
N 2520 -45 2560 -45 {}
C {lab_pin.sym} 2560 -45 0 1 {name=l80 lab=oaj}
N 2360 -45 2400 -45 {}
N 2400 -45 2440 -45 {}
C {lab_pin.sym} 2400 -45 0 1 {name=l81 lab=oai}
C {lab_pin.sym} 2320 190 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2320 220 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2320 360 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2320 330 0 1 {name=l85 lab=vss}
N 2280 220 2280 275 {}
N 2280 275 2280 330 {}
N 2320 250 2320 275 {}
N 2320 275 2320 300 {}
N 2280 275 2240 275 {}
N 2320 275 2360 275 {}
C {lab_pin.sym} 2240 275 0 0 {name=l86 lab=ob}
C {lab_pin.sym} 2520 190 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2520 220 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2520 360 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2520 330 0 1 {name=l90 lab=vss}
N 2480 220 2480 275 {}
N 2480 275 2480 330 {}
N 2520 250 2520 275 {}
N 2520 275 2520 300 {}
N 2480 275 2440 275 {}
N 2520 275 2560 275 {}
C {lab_pin.sym} 2560 275 0 1 {name=l91 lab=obj}
N 2360 275 2400 275 {}
N 2400 275 2440 275 {}
C {lab_pin.sym} 2400 275 0 1 {name=l92 lab=obi}
C {lab_pin.sym} 2320 510 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2320 540 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2320 680 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2320 650 0 1 {name=l96 lab=vss}
N 2280 540 2280 595 {}
N 2280 595 2280 650 {}
N 2320 570 2320 595 {}
N 2320 595 2320 620 {}
N 2280 595 2240 595 {}
N 2320 595 2360 595 {}
C {lab_pin.sym} 2240 595 0 0 {name=l97 lab=ua}
C {lab_pin.sym} 2520 510 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2520 540 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2520 680 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2520 650 0 1 {name=l101 lab=vss}
N 2480 540 2480 595 {}
N 2480 595 2480 650 {}
N 2520 570 2520 595 {}
N 2520 595 2520 620 {}
N 2480 595 2440 595 {}
N 2520 595 2560 595 {}
C {lab_pin.sym} 2560 595 0 1 {name=l102 lab=uaj}
N 2360 595 2400 595 {}
N 2400 595 2440 595 {}
C {lab_pin.sym} 2400 595 0 1 {name=l103 lab=uai}
C {lab_pin.sym} 2320 830 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2320 860 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2320 1000 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2320 970 0 1 {name=l107 lab=vss}
N 2280 860 2280 915 {}
N 2280 915 2280 970 {}
N 2320 890 2320 915 {}
N 2320 915 2320 940 {}
N 2280 915 2240 915 {}
N 2320 915 2360 915 {}
C {lab_pin.sym} 2240 915 0 0 {name=l108 lab=ub}
C {lab_pin.sym} 2520 830 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2520 860 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2520 1000 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2520 970 0 1 {name=l112 lab=vss}
N 2480 860 2480 915 {}
N 2480 915 2480 970 {}
N 2520 890 2520 915 {}
N 2520 915 2520 940 {}
N 2480 915 2440 915 {}
N 2520 915 2560 915 {}
C {lab_pin.sym} 2560 915 0 1 {name=l113 lab=ubj}
N 2360 915 2400 915 {}
N 2400 915 2440 915 {}
C {lab_pin.sym} 2400 915 0 1 {name=l114 lab=ubi}
T {SR latch: either half sets both outputs} 3070 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 3370 -30 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3370 0 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 3330 0 0 0 {name=l117 lab=oai}
C {lab_pin.sym} 3520 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 3520 0 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l120 lab=ubj}
C {lab_pin.sym} 3370 140 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3370 110 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 3330 110 0 0 {name=l123 lab=uai}
C {lab_pin.sym} 3520 140 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 3520 110 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3480 110 0 0 {name=l126 lab=obj}
C {lab_pin.sym} 3130 -30 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3130 0 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 3130 140 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 3130 110 0 1 {name=l130 lab=vss}
N 3090 0 3090 55 {}
N 3090 55 3090 110 {}
N 3130 30 3130 55 {}
N 3130 55 3130 80 {}
N 3090 55 3050 55 {}
N 3130 55 3170 55 {}
C {lab_pin.sym} 3050 55 0 0 {name=l131 lab=qb}
N 3370 30 3370 55 {}
N 3370 55 3370 80 {}
N 3520 30 3520 55 {}
N 3520 55 3520 80 {}
N 3170 55 3370 55 {}
N 3370 55 3520 55 {}
N 3520 55 3650 55 {}
C {lab_pin.sym} 3650 55 0 1 {name=l132 lab=q}
C {lab_pin.sym} 3370 370 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3370 400 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 3330 400 0 0 {name=l135 lab=obi}
C {lab_pin.sym} 3520 370 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 3520 400 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3480 400 0 0 {name=l138 lab=uaj}
C {lab_pin.sym} 3370 540 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3370 510 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 3330 510 0 0 {name=l141 lab=ubi}
C {lab_pin.sym} 3520 540 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 3520 510 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3480 510 0 0 {name=l144 lab=oaj}
C {lab_pin.sym} 3130 370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3130 400 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 3130 540 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3130 510 0 1 {name=l148 lab=vss}
N 3090 400 3090 455 {}
N 3090 455 3090 510 {}
N 3130 430 3130 455 {}
N 3130 455 3130 480 {}
N 3090 455 3050 455 {}
N 3130 455 3170 455 {}
C {lab_pin.sym} 3050 455 0 0 {name=l149 lab=q}
N 3370 430 3370 455 {}
N 3370 455 3370 480 {}
N 3520 430 3520 455 {}
N 3520 455 3520 480 {}
N 3170 455 3370 455 {}
N 3370 455 3520 455 {}
N 3520 455 3650 455 {}
C {lab_pin.sym} 3650 455 0 1 {name=l150 lab=qb}
C {lab_wire.sym} 120 170 0 0 {name=l151 lab=tn}
C {lab_wire.sym} 620 -60 0 0 {name=l152 lab=tn2}
C {lab_wire.sym} 1220 -60 0 0 {name=l153 lab=tp}
C {lab_wire.sym} 1720 170 0 0 {name=l154 lab=tp2}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=ref}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -560 -180 0 0 {name=p4 lab=q}
C {opin.sym} -560 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -580 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -580 -60 0 0 {name=p7 lab=vss}
