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
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=d0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=d1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=d2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=d3 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=ck0 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=ck1 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=ck2 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=ck3 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=ck320 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=q0 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=q1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=q2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=q3 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=q4 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=q5 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=q6 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=q7 dir=out}
B 5 -122.5 177.5 -117.5 182.5 {name=vdd dir=inout}
B 5 -122.5 197.5 -117.5 202.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {d0} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {d1} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {d2} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {d3} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {ck0} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {ck1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {ck2} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {ck3} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
T {ck320} -95 154 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {q0} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {q1} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {q2} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {q3} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {q4} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
T {q5} 95 94 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
T {q6} 95 114 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
T {q7} 95 134 0 1 0.2 0.2 {}
L 4 -120 180 -100 180 {}
T {vdd} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
T {vss} -95 194 0 0 0.2 0.2 {}
T {@symname} -95 -40 0 0 0.25 0.25 {}
T {@name} -95 245 0 0 0.2 0.2 {}
