v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ref dir=in}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
L 4 -80 10 -60 10 {}
B 5 77.5 -32.5 82.5 -27.5 {name=q dir=out}
L 4 80 -30 60 -30 {}
B 5 77.5 -12.5 82.5 -7.5 {name=qb dir=out}
L 4 80 -10 60 -10 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
L 4 80 10 60 10 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 80 30 60 30 {}
T {in} -70 -36 0 0 0.15 0.15 {}
T {ref} -70 -16 0 0 0.15 0.15 {}
T {clk} -70 4 0 0 0.15 0.15 {}
T {q} 40 -36 0 0 0.15 0.15 {}
T {qb} 40 -16 0 0 0.15 0.15 {}
T {vdd} 40 4 0 0 0.15 0.15 {}
T {vss} 40 24 0 0 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
