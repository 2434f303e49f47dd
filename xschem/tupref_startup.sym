v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** tupref_startup is netlisted as a leaf cell of its own"
}
V {}
S {}
E {}
B 4 -60 -10 60 140 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
T {vdd} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -55 35 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=inout}
T {vref} -55 55 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=va dir=inout}
T {va} -55 75 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=bias dir=inout}
T {bias} -55 95 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=released dir=inout}
T {released} -55 115 0 0 0.15 0.15 {}
