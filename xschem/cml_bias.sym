v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 40 -100 40 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
L 4 -120 0 -100 0 {}
T {en} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=ibias dir=out}
L 4 100 0 120 0 {}
T {ibias} 95 -6 0 1 0.15 0.15 {}
B 5 -72.5 57.5 -67.5 62.5 {name=vdd dir=inout}
L 4 -70 40 -70 60 {}
T {vdd} -74 26 0 0 0.15 0.15 {}
B 5 -32.5 57.5 -27.5 62.5 {name=vss dir=inout}
L 4 -30 40 -30 60 {}
T {vss} -34 26 0 0 0.15 0.15 {}
T {@symname} -100 -40 0 0 0.2 0.2 {}
T {@name} -100 65 0 0 0.2 0.2 {}
