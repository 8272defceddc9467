v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 180 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=capp dir=inout}
T {capp} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=capn dir=inout}
T {capn} 95 14 0 1 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=win dir=in}
T {win} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=in}
T {en} -95 54 0 0 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=iref dir=inout}
T {iref} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=ibc dir=inout}
T {ibc} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=donep dir=out}
T {donep} 95 94 0 1 0.15 0.15 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=donen dir=out}
T {donen} 95 114 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=vdd dir=inout}
T {vdd} 95 134 0 1 0.15 0.15 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=vss dir=inout}
T {vss} 95 154 0 1 0.15 0.15 {}
T {@symname} 0 185 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
