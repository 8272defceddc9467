v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 70 100 70 {}
L 4 -100 -50 -100 70 {}
L 4 100 -50 100 70 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inp dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=inn dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=outp dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=outn dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=cmc dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=ibota dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=en dir=in}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
L 4 -120 -30 -100 -30 {}
T {inp} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {inn} -95 -16 0 0 0.2 0.2 {}
L 4 120 -30 100 -30 {}
T {outp} 95 -36 0 1 0.2 0.2 {}
L 4 120 -10 100 -10 {}
T {outn} 95 -16 0 1 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {cmc} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {ibota} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {en} -95 44 0 0 0.2 0.2 {}
L 4 120 10 100 10 {}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
T {vss} 95 24 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
