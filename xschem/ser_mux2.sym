v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 160 -60 160 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d0 dir=in}
L 4 -80 0 -60 0 {}
T {d0} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=d1 dir=in}
L 4 -80 20 -60 20 {}
T {d1} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ck dir=in}
L 4 -80 40 -60 40 {}
T {ck} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ckb dir=in}
L 4 -80 60 -60 60 {}
T {ckb} -55 54 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=q dir=out}
L 4 80 80 60 80 {}
T {q} 55 74 0 1 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
L 4 -80 100 -60 100 {}
T {vdd} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 120 -60 120 {}
T {vss} -55 114 0 0 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 165 0 0 0.2 0.2 {}
