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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vdd dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {vbn} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {vdd} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {vss} -95 74 0 0 0.2 0.2 {}
T {@symname} -95 -40 0 0 0.25 0.25 {}
T {@name} -95 125 0 0 0.2 0.2 {}
