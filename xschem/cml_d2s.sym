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
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim dir=in}
L 4 -80 40 -60 40 {}
T {trim} -55 34 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=out dir=out}
L 4 80 60 60 60 {}
T {out} 55 54 0 1 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ibias dir=in}
L 4 -80 80 -60 80 {}
T {ibias} -55 74 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
L 4 80 100 60 100 {}
T {vdd} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
L 4 80 120 60 120 {}
T {vss} 55 114 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
