v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TUPREF POWER-UP HOLD} 40 -480 0 0 0.4 0.4 {layer=8}
N 40 -300 2100 -300 {}
C {iopin.sym} 40 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 240 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 -180 0 1 {name=p3 lab=timer}
C {iopin.sym} 2120 -40 0 0 {name=p15 lab=hold}
N 40 240 2100 240 {}
N 40 -180 820 -180 {}
N 200 -180 200 140 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=Kt1 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 0 {name=Kt2 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=Kt3 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=Kt4 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 0 {name=Kt5 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=Kt6 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=Kt7 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 140 0 0 {name=Kt8 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=Kt9 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 -20 0 0 {name=Kt10 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=Kt11 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=Kt12 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=Pd model=pfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -220 0 0 {name=Sp1 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=Sp2 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -140 0 0 {name=Spf model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Sn2 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Sn1 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1360 20 0 0 {name=Snf model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -120 0 0 {name=Bp1 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1680 40 0 0 {name=Bn1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -120 0 0 {name=Bp2 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1960 40 0 0 {name=Bn2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 200 -100 220 -100 {}
N 260 -130 260 -70 {}
N 260 -70 260 -50 {}
N 200 -20 220 -20 {}
N 260 -50 260 10 {}
N 260 10 260 30 {}
N 200 60 220 60 {}
N 260 30 260 90 {}
N 260 90 260 110 {}
N 200 140 220 140 {}
N 260 110 260 170 {}
N 260 170 260 240 {}
N 400 -180 400 140 {}
N 400 -100 420 -100 {}
N 460 -130 460 -70 {}
N 460 -70 460 -50 {}
N 400 -20 420 -20 {}
N 460 -50 460 10 {}
N 460 10 460 30 {}
N 400 60 420 60 {}
N 460 30 460 90 {}
N 460 90 460 110 {}
N 400 140 420 140 {}
N 460 110 460 170 {}
N 460 170 460 240 {}
N 600 -180 600 140 {}
N 600 -100 620 -100 {}
N 660 -130 660 -70 {}
N 660 -70 660 -50 {}
N 600 -20 620 -20 {}
N 660 -50 660 10 {}
N 660 10 660 30 {}
N 600 60 620 60 {}
N 660 30 660 90 {}
N 660 90 660 110 {}
N 600 140 620 140 {}
N 660 110 660 170 {}
N 660 170 660 240 {}
T {Kt1 to Kt12: 5 pF units} 250 -220 0 0 0.18 0.18 {layer=4}
N 820 -120 820 240 {}
N 820 -150 840 -150 {}
N 840 -150 840 -300 {}
C {lab_pin.sym} 780 -150 0 0 {name=l4 lab=vdd}
T {off in use, pA of
leakage} 860 -100 0 0 0.18 0.18 {layer=4}
N 1120 -250 1120 -300 {}
N 1120 -220 1140 -220 {}
N 1120 -190 1120 -150 {}
N 1120 -90 1120 -30 {}
N 1120 30 1120 70 {}
N 1120 130 1120 240 {}
N 1120 100 1140 100 {}
N 1120 -120 1140 -120 {}
N 1140 -120 1140 -300 {}
N 1120 0 1140 0 {}
N 1140 0 1140 240 {}
C {lab_pin.sym} 1120 -170 0 0 {name=l5 lab=upper}
C {lab_pin.sym} 1120 50 0 0 {name=l6 lab=lower}
N 1080 -220 1060 -220 {}
N 1060 -220 1060 100 {}
N 1060 100 1080 100 {}
N 1080 -120 1060 -120 {}
N 1080 0 1060 0 {}
N 1000 -60 1060 -60 {}
C {lab_pin.sym} 1000 -60 0 0 {name=l7 lab=timer}
N 1380 -170 1380 -190 {}
C {lab_pin.sym} 1380 -190 0 0 {name=l8 lab=upper}
N 1380 50 1380 70 {}
C {lab_pin.sym} 1380 70 0 0 {name=l9 lab=lower}
N 1380 -140 1400 -140 {}
N 1400 -140 1400 -300 {}
N 1380 20 1400 20 {}
N 1400 20 1400 240 {}
N 1340 -140 1340 20 {}
N 1120 -60 1340 -60 {}
C {lab_wire.sym} 1220 -60 0 0 {name=l10 lab=waiting}
N 1380 -110 1380 -90 {}
C {lab_pin.sym} 1380 -90 0 1 {name=l11 lab=vss}
N 1380 -10 1380 -30 {}
C {lab_pin.sym} 1380 -30 0 1 {name=l12 lab=vdd}
T {long, 1 to 2 uA of crowbar
current at the edge} 1220 -260 0 0 0.18 0.18 {layer=4}
T {as Sp1} 1220 -140 0 0 0.18 0.18 {layer=4}
T {as Sn1} 1220 -10 0 0 0.18 0.18 {layer=4}
T {long, as Sp1} 1220 110 0 0 0.18 0.18 {layer=4}
T {feedback, lowers the
falling threshold} 1430 -200 0 0 0.18 0.18 {layer=4}
T {feedback, raises the
rising threshold} 1430 60 0 0 0.18 0.18 {layer=4}
N 1700 -90 1700 10 {}
N 1660 -120 1640 -120 {}
N 1640 -120 1640 40 {}
N 1640 40 1660 40 {}
N 1700 -150 1700 -300 {}
N 1700 -120 1720 -120 {}
N 1720 -120 1720 -150 {}
N 1720 -150 1700 -150 {}
N 1700 70 1700 240 {}
N 1700 40 1720 40 {}
N 1720 40 1720 70 {}
N 1720 70 1700 70 {}
N 1980 -90 1980 10 {}
N 1940 -120 1920 -120 {}
N 1920 -120 1920 40 {}
N 1920 40 1940 40 {}
N 1980 -150 1980 -300 {}
N 1980 -120 2000 -120 {}
N 2000 -120 2000 -150 {}
N 2000 -150 1980 -150 {}
N 1980 70 1980 240 {}
N 1980 40 2000 40 {}
N 2000 40 2000 70 {}
N 2000 70 1980 70 {}
N 1580 -40 1640 -40 {}
C {lab_pin.sym} 1580 -40 0 0 {name=l13 lab=waiting}
N 1700 -40 1920 -40 {}
C {lab_wire.sym} 1830 -40 0 0 {name=l14 lab=waiting_bar}
N 1980 -40 2120 -40 {}
T {sharp edge for the NOR
in the filter} 1780 -170 0 0 0.18 0.18 {layer=4}
T {as Bp1} 1780 70 0 0 0.18 0.18 {layer=4}
T {drives hold high from
power-up} 2060 -170 0 0 0.18 0.18 {layer=4}
T {as Bp2} 2060 70 0 0 0.18 0.18 {layer=4}
T {TIMER CAPACITOR} 160 -350 0 0 0.3 0.3 {layer=8}
T {RE-ARM} 720 -350 0 0 0.3 0.3 {layer=8}
T {SCHMITT TRIGGER} 1020 -350 0 0 0.3 0.3 {layer=8}
T {OUTPUT BUFFERS} 1600 -350 0 0 0.3 0.3 {layer=8}
T {Charged from vdd through 72 MOhm of res_xhigh_po (three
tupref_rm cells in the macro), the same resistor and MOS
gate as the bias-line filters, so the hold tracks them
over process and temperature: 60 pF for 2 to 4 ms, at
least 1 ms after the bias lines have settled at any
corner.} 160 280 0 0 0.2 0.2 {}
T {Once vdd falls, the source junction of
this PMOS pulls the timer down with it
to about 0.5 V, and the resistor takes
the rest. A well on the timer node (an
lvt device that discharged further) made
the operating point fail gmin and source
stepping.} 720 280 0 0 0.2 0.2 {}
T {waiting is high until the timer passes
about 60 % of vdd; the hysteresis keeps
the slow timer edge from releasing the
bypass twice.} 1180 280 0 0 0.2 0.2 {}
