v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 120 100 120 {}
L 4 -100 -10 -100 120 {}
L 4 100 -10 100 120 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=clk dir=in}
T {clk} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
T {en} -95 24 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=trk dir=out}
T {trk} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=trkb dir=out}
T {trkb} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=win dir=out}
T {win} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vdd dir=inout}
T {vdd} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vss dir=inout}
T {vss} 95 84 0 1 0.2 0.2 {}
T {@symname} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
