v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** tupref_rm is netlisted as a leaf cell of its own"
}
V {}
S {}
E {}
B 4 -60 -10 60 80 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=a dir=inout}
T {a} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b dir=inout}
T {b} -55 35 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sub dir=inout}
T {sub} -55 55 0 0 0.15 0.15 {}
