v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 280 -100 280 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=in0p dir=in}
L 4 -120 0 -100 0 {}
T {in0p} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=in0n dir=in}
L 4 -120 20 -100 20 {}
T {in0n} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=in1p dir=in}
L 4 -120 40 -100 40 {}
T {in1p} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=in1n dir=in}
L 4 -120 60 -100 60 {}
T {in1n} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=in2p dir=in}
L 4 -120 80 -100 80 {}
T {in2p} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=in2n dir=in}
L 4 -120 100 -100 100 {}
T {in2n} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=in3p dir=in}
L 4 -120 120 -100 120 {}
T {in3p} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=in3n dir=in}
L 4 -120 140 -100 140 {}
T {in3n} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=sel0 dir=in}
L 4 -120 160 -100 160 {}
T {sel0} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=sel1 dir=in}
L 4 -120 180 -100 180 {}
T {sel1} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=sel2 dir=in}
L 4 -120 200 -100 200 {}
T {sel2} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=sel3 dir=in}
L 4 -120 220 -100 220 {}
T {sel3} -95 214 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=ibias dir=in}
L 4 -120 240 -100 240 {}
T {ibias} -95 234 0 0 0.15 0.15 {}
B 5 -72.5 297.5 -67.5 302.5 {name=vdd dir=inout}
L 4 -70 280 -70 300 {}
T {vdd} -74 266 0 0 0.15 0.15 {}
B 5 -32.5 297.5 -27.5 302.5 {name=vss dir=inout}
L 4 -30 280 -30 300 {}
T {vss} -34 266 0 0 0.15 0.15 {}
T {@symname} -100 -40 0 0 0.2 0.2 {}
T {@name} -100 305 0 0 0.2 0.2 {}
