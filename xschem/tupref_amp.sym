v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -20 -80 -20 -40 {}
L 4 -20 40 -20 80 {}
L 4 20 20 20 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -54 -20 -44 -20 {}
L 4 -49 -25 -49 -15 {}
L 4 -54 20 -44 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=bias dir=inout}
T {@symname} 0 -95 0 0 0.2 0.2 {}
T {@name} 0 -115 0 0 0.2 0.2 {}
T {vdd} -17 -78 0 0 0.15 0.15 {}
T {vss} -17 66 0 0 0.15 0.15 {}
T {bias} 23 66 0 0 0.15 0.15 {}
T {inp} -78 -36 0 0 0.15 0.15 {}
T {inn} -78 4 0 0 0.15 0.15 {}
T {out} 64 -16 0 0 0.15 0.15 {}
