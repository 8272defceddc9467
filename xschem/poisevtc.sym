v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 190 100 190 {}
L 4 -100 -10 -100 190 {}
L 4 100 -10 100 190 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vinp dir=in}
T {vinp} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vinn dir=in}
T {vinn} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=clk dir=in}
T {clk} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=en dir=in}
T {en} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=trim0 dir=in}
T {trim0} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=trim1 dir=in}
T {trim1} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=trim2 dir=in}
T {trim2} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=trim3 dir=in}
T {trim3} -95 144 0 0 0.2 0.2 {}
L 4 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=trim4 dir=in}
T {trim4} -95 164 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=outp dir=out}
T {outp} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=outn dir=out}
T {outn} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=sign dir=out}
T {sign} 95 44 0 1 0.2 0.2 {}
L 4 0 -30 0 -10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
T {vdd} -9 -6 0 0 0.2 0.2 {}
L 4 0 190 0 210 {}
B 5 -2.5 207.5 2.5 212.5 {name=vss dir=inout}
T {vss} -9 172 0 0 0.2 0.2 {}
T {@symname} 10 195 0 0 0.25 0.25 {}
T {@name} 10 -40 0 0 0.25 0.25 {}
