v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 160 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bufp dir=in}
T {bufp} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=bufn dir=in}
T {bufn} -95 14 0 0 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=capp dir=inout}
T {capp} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=capn dir=inout}
T {capn} 95 54 0 1 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=trk dir=in}
T {trk} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trkb dir=in}
T {trkb} -95 94 0 0 0.15 0.15 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=vdd dir=inout}
T {vdd} 95 114 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=vss dir=inout}
T {vss} 95 134 0 1 0.15 0.15 {}
T {@symname} 0 165 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
