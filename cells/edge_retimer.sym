v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 280 100 280 {}
L 4 -100 -20 -100 280 {}
L 4 100 -20 100 280 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=e0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=e1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=e2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=e3 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=l dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=r dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=ck0 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=ck1 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=ck2 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=ck3 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=ck160 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=qe0 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=qe1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=qe2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=qe3 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=ql dir=out}
B 5 117.5 97.5 122.5 102.5 {name=qr dir=out}
B 5 -122.5 217.5 -117.5 222.5 {name=vdd dir=inout}
B 5 -122.5 237.5 -117.5 242.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {e0} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {e1} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {e2} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {e3} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {l} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {r} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {ck0} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {ck1} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
T {ck2} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
T {ck3} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
T {ck160} -95 194 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {qe0} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {qe1} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {qe2} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {qe3} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {ql} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
T {qr} 95 94 0 1 0.2 0.2 {}
L 4 -120 220 -100 220 {}
T {vdd} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
T {vss} -95 234 0 0 0.2 0.2 {}
T {@symname} -95 -40 0 0 0.25 0.25 {}
T {@name} -95 285 0 0 0.2 0.2 {}
