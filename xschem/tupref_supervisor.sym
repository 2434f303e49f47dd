v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** tupref_supervisor is netlisted as a leaf cell of its own"
}
V {}
S {}
E {}
B 4 -60 -10 60 320 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
T {vdd} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -55 35 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=inout}
T {en} -55 55 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ready dir=inout}
T {ready} -55 75 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd_sw dir=inout}
T {vdd_sw} -55 95 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vout dir=inout}
T {vout} -55 115 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vref dir=inout}
T {vref} -55 135 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=va dir=inout}
T {va} -55 155 0 0 0.15 0.15 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vb dir=inout}
T {vb} -55 175 0 0 0.15 0.15 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=released dir=inout}
T {released} -55 195 0 0 0.15 0.15 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=bias_amp dir=inout}
T {bias_amp} -55 215 0 0 0.15 0.15 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=tap dir=inout}
T {tap} -55 235 0 0 0.15 0.15 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vref_held dir=inout}
T {vref_held} -55 255 0 0 0.15 0.15 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=hold_tg dir=inout}
T {hold_tg} -55 275 0 0 0.15 0.15 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=hold_rm dir=inout}
T {hold_rm} -55 295 0 0 0.15 0.15 {}
