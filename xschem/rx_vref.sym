v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -70 60 -70 60 70 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=code5 dir=in}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=code4 dir=in}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=code3 dir=in}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=code2 dir=in}
L 4 -80 10 -60 10 {}
B 5 -82.5 27.5 -77.5 32.5 {name=code1 dir=in}
L 4 -80 30 -60 30 {}
B 5 -82.5 47.5 -77.5 52.5 {name=code0 dir=in}
L 4 -80 50 -60 50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vref dir=out}
L 4 80 -50 60 -50 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vdd dir=inout}
L 4 80 -30 60 -30 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
L 4 80 -10 60 -10 {}
T {code5} -70 -56 0 0 0.15 0.15 {}
T {code4} -70 -36 0 0 0.15 0.15 {}
T {code3} -70 -16 0 0 0.15 0.15 {}
T {code2} -70 4 0 0 0.15 0.15 {}
T {code1} -70 24 0 0 0.15 0.15 {}
T {code0} -70 44 0 0 0.15 0.15 {}
T {vref} 40 -56 0 0 0.15 0.15 {}
T {vdd} 40 -36 0 0 0.15 0.15 {}
T {vss} 40 -16 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
