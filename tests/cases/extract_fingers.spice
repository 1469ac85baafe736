* made-up extraction: one two-finger pair device, one lone device, four capacitors
.subckt cell a b out vdd vss
X0 out a tail vss sg13_lv_nmos ad=0.3p pd=2.4u as=0.5p ps=3.6u w=1.5u l=0.13u pre_layout=0
X1 tail a out vss sg13_lv_nmos ad=0.5p pd=3.6u as=0.3p ps=2.4u w=1.5u l=0.13u pre_layout=0
X2 out b vdd vdd sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0
C0 out vss 2.5f
C1 a b 0.04f
C2 a out 0.2f
C3 out tail 1.5f
.ends
