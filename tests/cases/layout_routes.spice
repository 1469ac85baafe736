* Made-up extracted netlist for tests/test_layout.py: route nets with known wiring capacitance
.subckt layout_routes vss
X0 l1_0p l1_0n vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 l1_0p vss 10f
Cw1 l1_0n vss 1e-14
Cw2 l1_1p vss 10f
Cw3 l1_1n vss 1e-14
Cw4 l1_2p vss 10f
Cw5 l1_2n vss 9.0fF
Cw6 l1_3p vss 10f
Cw7 l1_3n vss 1e-14
Cw8 l1_4p vss 10f
Cw9 l1_4n vss 1e-14
Cw10 l1_5p vss 12.5f
Cw11 l1_5n vss 1e-14
Cw12 l1_6p vss 10f
Cw13 l1_6n vss 1e-14
Cw14 l1_7p vss 10f
Cw15 l1_7n vss 1e-14
Cw16 l1_0p l1_0n 1f
Cw17 l2_0p vss 20f
Cw18 l2_0n vss 21.5e-15
Cw19 l2_1p vss
+ 2.0e-14
Cw20 l2_1n vss 0.02p
Cw21 l2_1n l2_1n 5f
.ends
