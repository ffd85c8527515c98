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
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ap dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=an dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=bp dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=bn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=vbn dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=vdd dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {ap} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {an} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {bp} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {bn} -95 54 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {vbn} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {vdd} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {vss} -95 114 0 0 0.2 0.2 {}
T {@symname} -95 -40 0 0 0.25 0.25 {}
T {@name} -95 165 0 0 0.2 0.2 {}
