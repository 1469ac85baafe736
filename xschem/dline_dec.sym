v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=a1 dir=in}
L 4 -120 0 -100 0 {}
T {a1} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=a0 dir=in}
L 4 -120 20 -100 20 {}
T {a0} -95 14 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=s0 dir=out}
L 4 100 0 120 0 {}
T {s0} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=s1 dir=out}
L 4 100 20 120 20 {}
T {s1} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=s2 dir=out}
L 4 100 40 120 40 {}
T {s2} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=s3 dir=out}
L 4 100 60 120 60 {}
T {s3} 95 54 0 1 0.15 0.15 {}
B 5 -72.5 117.5 -67.5 122.5 {name=vdd dir=inout}
L 4 -70 100 -70 120 {}
T {vdd} -74 86 0 0 0.15 0.15 {}
B 5 -32.5 117.5 -27.5 122.5 {name=vss dir=inout}
L 4 -30 100 -30 120 {}
T {vss} -34 86 0 0 0.15 0.15 {}
T {@symname} -100 -40 0 0 0.2 0.2 {}
T {@name} -100 125 0 0 0.2 0.2 {}
