v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -180 -20 180 -20 180 60 -180 60 -180 -20 {}
B 5 -152.5 77.5 -147.5 82.5 {name=outp dir=inout}
L 4 -150 60 -150 80 {}
T {outp} -154 46 0 0 0.15 0.15 {}
B 5 -112.5 77.5 -107.5 82.5 {name=outn dir=inout}
L 4 -110 60 -110 80 {}
T {outn} -114 46 0 0 0.15 0.15 {}
B 5 -202.5 -2.5 -197.5 2.5 {name=code1 dir=in}
L 4 -200 0 -180 0 {}
T {code1} -175 -6 0 0 0.15 0.15 {}
B 5 -202.5 17.5 -197.5 22.5 {name=code0 dir=in}
L 4 -200 20 -180 20 {}
T {code0} -175 14 0 0 0.15 0.15 {}
B 5 -72.5 77.5 -67.5 82.5 {name=vdd dir=inout}
L 4 -70 60 -70 80 {}
T {vdd} -74 46 0 0 0.15 0.15 {}
B 5 -32.5 77.5 -27.5 82.5 {name=vss dir=inout}
L 4 -30 60 -30 80 {}
T {vss} -34 46 0 0 0.15 0.15 {}
T {@symname} -180 -40 0 0 0.2 0.2 {}
T {@name} -180 85 0 0 0.2 0.2 {}
