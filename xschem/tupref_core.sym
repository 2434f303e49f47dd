v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** tupref_core is netlisted as a leaf cell of its own"
}
V {}
S {}
E {}
B 4 -60 -10 60 300 {}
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
B 5 -82.5 77.5 -77.5 82.5 {name=amp_out dir=inout}
T {amp_out} -55 75 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=va dir=inout}
T {va} -55 95 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=bias_amp dir=inout}
T {bias_amp} -55 115 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vtap dir=inout}
T {vtap} -55 135 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim[5] dir=inout}
T {trim[5]} -55 155 0 0 0.15 0.15 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim[4] dir=inout}
T {trim[4]} -55 175 0 0 0.15 0.15 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim[3] dir=inout}
T {trim[3]} -55 195 0 0 0.15 0.15 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=trim[2] dir=inout}
T {trim[2]} -55 215 0 0 0.15 0.15 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=trim[1] dir=inout}
T {trim[1]} -55 235 0 0 0.15 0.15 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=trim[0] dir=inout}
T {trim[0]} -55 255 0 0 0.15 0.15 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vb dir=inout}
T {vb} -55 275 0 0 0.15 0.15 {}
