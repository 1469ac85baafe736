v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 80 -100 80 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=t dir=in}
L 4 -120 0 -100 0 {}
T {t} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=c dir=in}
L 4 -120 20 -100 20 {}
T {c} -95 14 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibias dir=in}
L 4 -120 40 -100 40 {}
T {ibias} -95 34 0 0 0.15 0.15 {}
B 5 -72.5 97.5 -67.5 102.5 {name=vdd dir=inout}
L 4 -70 80 -70 100 {}
T {vdd} -74 66 0 0 0.15 0.15 {}
B 5 -32.5 97.5 -27.5 102.5 {name=vss dir=inout}
L 4 -30 80 -30 100 {}
T {vss} -34 66 0 0 0.15 0.15 {}
T {@symname} -100 -40 0 0 0.2 0.2 {}
T {@name} -100 105 0 0 0.2 0.2 {}
