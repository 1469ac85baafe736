v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -500 0 0 {name=p0 lab=in}
C {ipin.sym} -1100 -470 0 0 {name=p1 lab=ref}
C {ipin.sym} -1100 -440 0 0 {name=p2 lab=clk}
C {opin.sym} 2800 -500 0 0 {name=p3 lab=q}
C {opin.sym} 2800 -470 0 0 {name=p4 lab=qb}
C {iopin.sym} -1100 -410 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1100 -380 0 1 {name=p6 lab=vss}
N -1100 -500 -1040 -500 {}
C {lab_pin.sym} -1040 -500 0 1 {name=l1 lab=in}
N -1100 -470 -1040 -470 {}
C {lab_pin.sym} -1040 -470 0 1 {name=l2 lab=ref}
N -1100 -440 -1040 -440 {}
C {lab_pin.sym} -1040 -440 0 1 {name=l3 lab=clk}
N 2740 -500 2800 -500 {}
C {lab_pin.sym} 2740 -500 0 0 {name=l4 lab=q}
N 2740 -470 2800 -470 {}
C {lab_pin.sym} 2740 -470 0 0 {name=l5 lab=qb}
N -1100 -410 -1040 -410 {}
C {lab_pin.sym} -1040 -410 0 1 {name=l6 lab=vdd}
N -1100 -380 -1040 -380 {}
C {lab_pin.sym} -1040 -380 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 1 {name=Mlpa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum: restores the
winning output late, so the
start stays fast} -270 -300 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 1 {name=Mlna l=0.13u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regenerates near vdd while
the loads hold oa and ob up.
2.6 um against the 2 fF of
wire on oa and ob; 1.4 um
missed 500 ps at ss} -270 -180 0 0 0.1 0.1 {}
C {lab_pin.sym} -220 -200 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -220 -80 0 0 {name=l9 lab=vss}
N -220 -230 -220 -300 {}
N -220 -170 -220 -150 {}
N -220 -150 -220 -130 {}
N -220 -130 -220 -110 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -200 0 1 {name=Mroa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {resets oa within the low
phase at ss, wire and the
wider latch included} -450 -300 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -200 0 1 {name=Mhoa l=0.18u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak load: keeps the common
mode up while the latch
decides. Scaled with the
latch, and sets the current
it regenerates on} -610 -300 0 0 0.1 0.1 {}
C {lab_pin.sym} -360 -200 0 1 {name=l10 lab=clk}
C {lab_pin.sym} -400 -200 0 0 {name=l11 lab=vdd}
N -400 -230 -400 -300 {}
C {lab_pin.sym} -520 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -560 -200 0 0 {name=l13 lab=vdd}
N -560 -230 -560 -300 {}
N -560 -170 -400 -170 {}
N -400 -170 -220 -170 {}
N -560 -300 -400 -300 {}
N -400 -300 -220 -300 {}
C {lab_pin.sym} -560 -300 0 1 {name=l14 lab=vdd}
N -220 -50 -220 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 1 {name=Mina l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos pair: decides for Vref
above about 0.5 V, wide for
offset} -270 -20 0 0 0.1 0.1 {}
C {lab_pin.sym} -180 80 0 0 {name=l15 lab=in}
C {lab_pin.sym} -220 80 0 0 {name=l16 lab=vss}
N -220 0 -220 50 {}
N -220 110 -220 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 80 0 1 {name=Msa l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink: discharges pa where
the nmos pair is off. Wider
is faster at Vref 0.3 V but
widens the offset spread
(1.8 um: 34 mV at tt)} -450 -20 0 0 0.1 0.1 {}
C {lab_pin.sym} -360 80 0 1 {name=l17 lab=clk}
C {lab_pin.sym} -400 80 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -400 110 0 0 {name=l19 lab=vss}
N -400 50 -400 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -30 0 1 {name=Mrpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pa back at vdd within the
low phase at ss. Smaller
left the last decision
behind.} -610 -130 0 0 0.1 0.1 {}
C {lab_pin.sym} -520 -30 0 1 {name=l20 lab=clk}
C {lab_pin.sym} -560 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -560 -60 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -30 0 1 {name=Mipa l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos pair in its own well:
decides for Vref below about
0.7 V; 10 um for offset} -770 -130 0 0 0.1 0.1 {}
C {lab_pin.sym} -680 -30 0 1 {name=l23 lab=in}
C {lab_pin.sym} -720 -30 0 0 {name=l24 lab=tp}
C {lab_pin.sym} -720 -60 0 0 {name=l25 lab=tp}
N -720 0 -560 0 {}
N -560 0 -400 0 {}
N -400 0 -220 0 {}
C {lab_wire.sym} -220 0 0 1 {name=l26 lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mlpb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=Mlnb l=0.13u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -80 0 1 {name=l28 lab=vss}
N 220 -230 220 -300 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 220 -130 220 -110 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=Mrob l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=Mhob l=0.18u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -200 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 400 -200 0 1 {name=l30 lab=vdd}
N 400 -230 400 -300 {}
C {lab_pin.sym} 520 -200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 560 -200 0 1 {name=l32 lab=vdd}
N 560 -230 560 -300 {}
N 560 -170 400 -170 {}
N 400 -170 220 -170 {}
N 560 -300 400 -300 {}
N 400 -300 220 -300 {}
C {lab_pin.sym} 560 -300 0 0 {name=l33 lab=vdd}
N 220 -50 220 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=Minb l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 80 0 1 {name=l34 lab=ref}
C {lab_pin.sym} 220 80 0 1 {name=l35 lab=vss}
N 220 0 220 50 {}
N 220 110 220 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=Msb l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 80 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 400 80 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 400 110 0 1 {name=l38 lab=vss}
N 400 50 400 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -30 0 0 {name=Mrpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 560 -30 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 560 -60 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -30 0 0 {name=Mipb l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l42 lab=ref}
C {lab_pin.sym} 720 -30 0 1 {name=l43 lab=tp}
C {lab_pin.sym} 720 -60 0 1 {name=l44 lab=tp}
N 720 0 560 0 {}
N 560 0 400 0 {}
N 400 0 220 0 {}
C {lab_wire.sym} 220 0 0 0 {name=l45 lab=pb}
N 180 -200 100 -200 {}
N 100 -200 100 -130 {}
N 100 -130 100 -80 {}
N 100 -80 180 -80 {}
N -220 -130 100 -130 {}
N -180 -200 -100 -200 {}
N -100 -200 -100 -150 {}
N -100 -150 -100 -80 {}
N -100 -80 -180 -80 {}
N 220 -150 -100 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 190 0 0 {name=Mtail l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail: with the
sinks, sets how long the
pairs integrate} -90 90 0 0 0.1 0.1 {}
C {lab_pin.sym} -40 190 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 0 190 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 0 220 0 1 {name=l48 lab=vss}
N -220 140 0 140 {}
N 0 140 220 140 {}
N 0 140 0 160 {}
C {lab_wire.sym} 0 140 0 0 {name=l49 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -120 0 0 {name=Mpt l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos pair current, under
what one sink draws, so an
input that swings after the
decision cannot lift the
losing side. Off in the low
phase.} -950 -220 0 0 0.1 0.1 {}
C {lab_pin.sym} -860 -120 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -860 -150 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -860 -90 0 1 {name=l52 lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -180 0 0 {name=Mckp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -60 0 0 {name=Mckn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the pmos tail on as
clk rises; keeps the
operating point of a whole
pin solvable} -1070 -160 0 0 0.1 0.1 {}
C {lab_pin.sym} -980 -210 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -980 -180 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -980 -30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -980 -60 0 1 {name=l56 lab=vss}
N -1020 -180 -1040 -180 {}
N -1040 -180 -1040 -120 {}
N -1040 -120 -1040 -60 {}
N -1040 -60 -1020 -60 {}
N -1040 -120 -1080 -120 {}
C {lab_pin.sym} -1080 -120 0 0 {name=l57 lab=clk}
N -980 -150 -980 -120 {}
N -980 -120 -980 -90 {}
N -980 -120 -900 -120 {}
C {lab_wire.sym} -980 -120 0 0 {name=l58 lab=ckb}
N -220 -130 -300 -130 {}
C {lab_pin.sym} -300 -130 0 0 {name=l59 lab=oa}
N 220 -150 300 -150 {}
C {lab_pin.sym} 300 -150 0 1 {name=l60 lab=ob}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=Mdap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {isolates oa from the output
latch, trips above mid-rail} 1030 -400 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=Mdan l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1120 -150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 -180 0 1 {name=l64 lab=vss}
N 1080 -300 1040 -300 {}
N 1040 -300 1040 -240 {}
N 1040 -240 1040 -180 {}
N 1040 -180 1080 -180 {}
N 1040 -240 980 -240 {}
C {lab_pin.sym} 980 -240 0 0 {name=l65 lab=oa}
N 1120 -270 1120 -240 {}
N 1120 -240 1120 -210 {}
N 1120 -240 1220 -240 {}
C {lab_pin.sym} 1220 -240 0 1 {name=l66 lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mdbp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=Mdbn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1120 150 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1120 120 0 1 {name=l70 lab=vss}
N 1080 0 1040 0 {}
N 1040 0 1040 60 {}
N 1040 60 1040 120 {}
N 1040 120 1080 120 {}
N 1040 60 980 60 {}
C {lab_pin.sym} 980 60 0 0 {name=l71 lab=ob}
N 1120 30 1120 60 {}
N 1120 60 1120 90 {}
N 1120 60 1220 60 {}
C {lab_pin.sym} 1220 60 0 1 {name=l72 lab=clr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=Meap l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the pull-up of q} 1330 -400 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=Mean l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 -180 0 1 {name=l76 lab=vss}
N 1380 -300 1340 -300 {}
N 1340 -300 1340 -240 {}
N 1340 -240 1340 -180 {}
N 1340 -180 1380 -180 {}
N 1340 -240 1280 -240 {}
C {lab_pin.sym} 1280 -240 0 0 {name=l77 lab=set}
N 1420 -270 1420 -240 {}
N 1420 -240 1420 -210 {}
N 1420 -240 1520 -240 {}
C {lab_pin.sym} 1520 -240 0 1 {name=l78 lab=setb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mebp l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=Mebn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1420 150 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1420 120 0 1 {name=l82 lab=vss}
N 1380 0 1340 0 {}
N 1340 0 1340 60 {}
N 1340 60 1340 120 {}
N 1340 120 1380 120 {}
N 1340 60 1280 60 {}
C {lab_pin.sym} 1280 60 0 0 {name=l83 lab=clr}
N 1420 30 1420 60 {}
N 1420 60 1420 90 {}
N 1420 60 1520 60 {}
C {lab_pin.sym} 1520 60 0 1 {name=l84 lab=clrb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=Mqp l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets q, 1.8 um into the
wire and the 5 fF load} 1730 -300 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -80 0 0 {name=Mqn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears q} 1730 -180 0 0 0.1 0.1 {}
C {lab_pin.sym} 1780 -200 0 0 {name=l85 lab=setb}
C {lab_pin.sym} 1780 -80 0 0 {name=l86 lab=clr}
C {lab_pin.sym} 1820 -200 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 -230 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1820 -80 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1820 -50 0 1 {name=l90 lab=vss}
N 1820 -170 1820 -140 {}
N 1820 -140 1820 -110 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=Mkqp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper: holds q for a strobe
period, minimum so the
drivers win quickly} 1930 -300 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -80 0 0 {name=Mkqn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -200 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2020 -230 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2020 -80 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2020 -50 0 1 {name=l94 lab=vss}
N 1980 -200 1940 -200 {}
N 1940 -200 1940 -80 {}
N 1940 -80 1980 -80 {}
N 1940 -140 1900 -140 {}
C {lab_pin.sym} 1900 -140 0 0 {name=l95 lab=qb}
N 2020 -170 2020 -140 {}
N 2020 -140 2020 -110 {}
N 1820 -140 1880 -140 {}
N 1880 -140 1880 -20 {}
N 1880 -20 2060 -20 {}
N 2060 -20 2060 -140 {}
N 2060 -140 2020 -140 {}
N 2060 -20 2120 -20 {}
C {lab_pin.sym} 2120 -20 0 1 {name=l96 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=Mbp l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -80 0 0 {name=Mbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -200 0 0 {name=l97 lab=clrb}
C {lab_pin.sym} 2280 -80 0 0 {name=l98 lab=set}
C {lab_pin.sym} 2320 -200 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2320 -230 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 2320 -80 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2320 -50 0 1 {name=l102 lab=vss}
N 2320 -170 2320 -140 {}
N 2320 -140 2320 -110 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=Mkbp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -80 0 0 {name=Mkbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -200 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2520 -230 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2520 -80 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2520 -50 0 1 {name=l106 lab=vss}
N 2480 -200 2440 -200 {}
N 2440 -200 2440 -80 {}
N 2440 -80 2480 -80 {}
N 2440 -140 2400 -140 {}
C {lab_pin.sym} 2400 -140 0 0 {name=l107 lab=q}
N 2520 -170 2520 -140 {}
N 2520 -140 2520 -110 {}
N 2320 -140 2380 -140 {}
N 2380 -140 2380 -20 {}
N 2380 -20 2560 -20 {}
N 2560 -20 2560 -140 {}
N 2560 -140 2520 -140 {}
N 2560 -20 2620 -20 {}
C {lab_pin.sym} 2620 -20 0 1 {name=l108 lab=qb}
T {estimated wire loads, Metal1 and Metal2 at about 0.13 fF/um} -700 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 420 0 0 {name=Coa model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -700 390 0 0 {name=l109 lab=oa}
C {lab_pin.sym} -700 450 0 0 {name=l110 lab=vss}
T {about 15 um of Metal2:
latch, resets, load, the
other side's gates, detector} -690 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} -460 420 0 0 {name=Cob model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -460 390 0 0 {name=l111 lab=ob}
C {lab_pin.sym} -460 450 0 0 {name=l112 lab=vss}
T {as oa} -450 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} -220 420 0 0 {name=Cpa model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -220 390 0 0 {name=l113 lab=pa}
C {lab_pin.sym} -220 450 0 0 {name=l114 lab=vss}
T {about 15 um of Metal1 and
Metal2: the pmos pair sits
in its own well} -210 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 20 420 0 0 {name=Cpb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l115 lab=pb}
C {lab_pin.sym} 20 450 0 0 {name=l116 lab=vss}
T {as pa} 30 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 260 420 0 0 {name=Ctp model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 260 390 0 0 {name=l117 lab=tp}
C {lab_pin.sym} 260 450 0 0 {name=l118 lab=vss}
T {about 12 um of Metal1:
pmos pair sources, tail
and well} 270 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 500 420 0 0 {name=Ctn model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 500 390 0 0 {name=l119 lab=tn}
C {lab_pin.sym} 500 450 0 0 {name=l120 lab=vss}
T {about 12 um of Metal1:
nmos pair sources and tail} 510 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 1100 420 0 0 {name=Cset model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 390 0 0 {name=l121 lab=set}
C {lab_pin.sym} 1100 450 0 0 {name=l122 lab=vss}
T {about 8 um of Metal1} 1110 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 1340 420 0 0 {name=Cclr model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1340 390 0 0 {name=l123 lab=clr}
C {lab_pin.sym} 1340 450 0 0 {name=l124 lab=vss}
T {about 8 um of Metal1} 1350 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 1580 420 0 0 {name=Csetb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 390 0 0 {name=l125 lab=setb}
C {lab_pin.sym} 1580 450 0 0 {name=l126 lab=vss}
T {about 8 um of Metal1} 1590 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 1820 420 0 0 {name=Cclrb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l127 lab=clrb}
C {lab_pin.sym} 1820 450 0 0 {name=l128 lab=vss}
T {about 8 um of Metal1} 1830 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 2060 420 0 0 {name=Cq model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2060 390 0 0 {name=l129 lab=q}
C {lab_pin.sym} 2060 450 0 0 {name=l130 lab=vss}
T {about 8 um of Metal1 in
the cell, to qb's keeper} 2070 470 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cpara.sym} 2300 420 0 0 {name=Cqb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2300 390 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 2300 450 0 0 {name=l132 lab=vss}
T {about 8 um of Metal1 in
the cell, to q's keeper} 2310 470 0 0 0.1 0.1 {}
