v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TUPREF ERROR AMPLIFIER} 40 -200 0 0 0.4 0.4 {layer=8}
N 40 0 4040 0 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 700 0 1 {name=p2 lab=vss}
C {iopin.sym} 800 320 0 0 {name=p8 lab=inp}
C {iopin.sym} 40 320 0 1 {name=p6 lab=inn}
C {iopin.sym} 3960 180 0 0 {name=p15 lab=out}
C {iopin.sym} 40 200 0 1 {name=p7 lab=bias}
N 40 700 4040 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 1 {name=T1 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=T2 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 320 0 1 {name=P1 model=pfet_01v8_lvt spiceprefix=X L=8 W=400 nf=40 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 320 0 0 {name=P2 model=pfet_01v8_lvt spiceprefix=X L=8 W=400 nf=40 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 440 0 1 {name=N1a model=nfet_01v8 spiceprefix=X L=20 W=25.5 nf=3 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 540 0 1 {name=N1b model=nfet_01v8 spiceprefix=X L=20 W=25.5 nf=3 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=N2a model=nfet_01v8 spiceprefix=X L=20 W=25.5 nf=3 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 540 0 0 {name=N2b model=nfet_01v8 spiceprefix=X L=20 W=25.5 nf=3 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1260 540 0 0 {name=N3 model=nfet_01v8 spiceprefix=X L=4 W=24 nf=3 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=L1 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=L2 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1580 100 0 0 {name=L3 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1740 100 0 0 {name=L4 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=L5 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2060 100 0 0 {name=L6 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2220 100 0 0 {name=L7 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2380 100 0 0 {name=L8 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2540 100 0 0 {name=L9 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=L10 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2860 100 0 0 {name=L11 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3020 100 0 0 {name=L12 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3180 100 0 0 {name=L13 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3340 100 0 0 {name=L14 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=L15 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3660 100 0 0 {name=L16 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3820 100 0 0 {name=L17 model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 1050 320 0 0 {name=Rz model=res_high_po spiceprefix=X W=1.41 L=300 mult=1 m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 230 2 1 {name=Cc model=cap_mim_m3_1 spiceprefix=X W=41 L=41 MF=1 m=1}
N 420 170 420 0 {}
N 700 170 700 0 {}
N 420 200 400 200 {}
N 400 200 400 170 {}
N 400 170 420 170 {}
N 700 200 720 200 {}
N 720 200 720 170 {}
N 720 170 700 170 {}
N 460 200 660 200 {}
C {lab_wire.sym} 560 200 0 0 {name=l3 lab=bias}
T {0.43 uA unit} 220 180 0 0 0.18 0.18 {layer=4}
T {0.43 uA unit} 830 140 0 0 0.18 0.18 {layer=4}
N 420 230 420 290 {}
N 700 230 700 290 {}
N 420 260 700 260 {}
C {lab_wire.sym} 560 260 0 0 {name=l4 lab=tail}
N 420 320 700 320 {}
C {lab_wire.sym} 560 320 0 0 {name=l5 lab=out}
N 40 320 380 320 {}
N 740 320 800 320 {}
T {input pair} 220 280 0 0 0.18 0.18 {layer=4}
T {input pair} 830 280 0 0 0.18 0.18 {layer=4}
N 420 350 420 410 {}
N 700 350 700 410 {}
N 420 470 420 510 {}
N 700 470 700 510 {}
C {lab_pin.sym} 420 490 0 0 {name=l9 lab=stack1a}
C {lab_pin.sym} 700 490 0 1 {name=l10 lab=stack2a}
N 420 570 420 700 {}
N 700 570 700 700 {}
N 420 540 400 540 {}
N 400 540 400 570 {}
N 400 570 420 570 {}
N 700 540 720 540 {}
N 720 540 720 570 {}
N 720 570 700 570 {}
N 420 440 300 440 {}
N 300 440 300 700 {}
N 700 440 820 440 {}
N 820 440 820 700 {}
N 460 440 560 440 {}
N 560 440 660 440 {}
N 460 540 660 540 {}
N 420 380 560 380 {}
N 560 380 560 540 {}
C {lab_wire.sym} 480 380 0 0 {name=l11 lab=mirror}
T {diode, top of the
stack} 160 420 0 0 0.18 0.18 {layer=4}
T {diode stack} 160 530 0 0 0.18 0.18 {layer=4}
T {output side, matched} 840 420 0 0 0.18 0.18 {layer=4}
T {output stack} 840 530 0 0 0.18 0.18 {layer=4}
N 700 350 700 380 {}
N 700 380 1160 380 {}
N 1160 380 1160 540 {}
C {lab_wire.sym} 760 380 0 0 {name=l12 lab=first}
N 1050 380 1050 350 {}
N 1050 290 1050 260 {}
C {lab_wire.sym} 1050 275 0 0 {name=l13 lab=zero}
N 1050 200 1050 180 {}
N 1030 320 1010 320 {}
C {lab_pin.sym} 1010 320 0 0 {name=l14 lab=vss}
T {nulling resistor, 69k, 4.7
times 1/gm of N3 (3.5 fast,
5.8 slow)} 1010 400 0 0 0.18 0.18 {layer=4}
T {Miller capacitor, 3.4
pF, crossover near 25
kHz} 1150 270 0 0 0.18 0.18 {layer=4}
N 1160 540 1240 540 {}
N 1280 570 1280 700 {}
N 1280 540 1300 540 {}
N 1300 540 1300 570 {}
N 1300 570 1280 570 {}
N 1280 510 1280 180 {}
N 1050 180 3960 180 {}
N 1280 70 1280 0 {}
N 1280 100 1300 100 {}
N 1300 100 1300 70 {}
N 1300 70 1280 70 {}
N 1280 130 1280 180 {}
N 1240 100 1230 100 {}
C {lab_pin.sym} 1230 100 0 0 {name=l16 lab=bias}
N 1440 70 1440 0 {}
N 1440 100 1460 100 {}
N 1460 100 1460 70 {}
N 1460 70 1440 70 {}
N 1440 130 1440 180 {}
N 1400 100 1390 100 {}
C {lab_pin.sym} 1390 100 0 0 {name=l17 lab=bias}
N 1600 70 1600 0 {}
N 1600 100 1620 100 {}
N 1620 100 1620 70 {}
N 1620 70 1600 70 {}
N 1600 130 1600 180 {}
N 1560 100 1550 100 {}
C {lab_pin.sym} 1550 100 0 0 {name=l18 lab=bias}
N 1760 70 1760 0 {}
N 1760 100 1780 100 {}
N 1780 100 1780 70 {}
N 1780 70 1760 70 {}
N 1760 130 1760 180 {}
N 1720 100 1710 100 {}
C {lab_pin.sym} 1710 100 0 0 {name=l19 lab=bias}
N 1920 70 1920 0 {}
N 1920 100 1940 100 {}
N 1940 100 1940 70 {}
N 1940 70 1920 70 {}
N 1920 130 1920 180 {}
N 1880 100 1870 100 {}
C {lab_pin.sym} 1870 100 0 0 {name=l20 lab=bias}
N 2080 70 2080 0 {}
N 2080 100 2100 100 {}
N 2100 100 2100 70 {}
N 2100 70 2080 70 {}
N 2080 130 2080 180 {}
N 2040 100 2030 100 {}
C {lab_pin.sym} 2030 100 0 0 {name=l21 lab=bias}
N 2240 70 2240 0 {}
N 2240 100 2260 100 {}
N 2260 100 2260 70 {}
N 2260 70 2240 70 {}
N 2240 130 2240 180 {}
N 2200 100 2190 100 {}
C {lab_pin.sym} 2190 100 0 0 {name=l22 lab=bias}
N 2400 70 2400 0 {}
N 2400 100 2420 100 {}
N 2420 100 2420 70 {}
N 2420 70 2400 70 {}
N 2400 130 2400 180 {}
N 2360 100 2350 100 {}
C {lab_pin.sym} 2350 100 0 0 {name=l23 lab=bias}
N 2560 70 2560 0 {}
N 2560 100 2580 100 {}
N 2580 100 2580 70 {}
N 2580 70 2560 70 {}
N 2560 130 2560 180 {}
N 2520 100 2510 100 {}
C {lab_pin.sym} 2510 100 0 0 {name=l24 lab=bias}
N 2720 70 2720 0 {}
N 2720 100 2740 100 {}
N 2740 100 2740 70 {}
N 2740 70 2720 70 {}
N 2720 130 2720 180 {}
N 2680 100 2670 100 {}
C {lab_pin.sym} 2670 100 0 0 {name=l25 lab=bias}
N 2880 70 2880 0 {}
N 2880 100 2900 100 {}
N 2900 100 2900 70 {}
N 2900 70 2880 70 {}
N 2880 130 2880 180 {}
N 2840 100 2830 100 {}
C {lab_pin.sym} 2830 100 0 0 {name=l26 lab=bias}
N 3040 70 3040 0 {}
N 3040 100 3060 100 {}
N 3060 100 3060 70 {}
N 3060 70 3040 70 {}
N 3040 130 3040 180 {}
N 3000 100 2990 100 {}
C {lab_pin.sym} 2990 100 0 0 {name=l27 lab=bias}
N 3200 70 3200 0 {}
N 3200 100 3220 100 {}
N 3220 100 3220 70 {}
N 3220 70 3200 70 {}
N 3200 130 3200 180 {}
N 3160 100 3150 100 {}
C {lab_pin.sym} 3150 100 0 0 {name=l28 lab=bias}
N 3360 70 3360 0 {}
N 3360 100 3380 100 {}
N 3380 100 3380 70 {}
N 3380 70 3360 70 {}
N 3360 130 3360 180 {}
N 3320 100 3310 100 {}
C {lab_pin.sym} 3310 100 0 0 {name=l29 lab=bias}
N 3520 70 3520 0 {}
N 3520 100 3540 100 {}
N 3540 100 3540 70 {}
N 3540 70 3520 70 {}
N 3520 130 3520 180 {}
N 3480 100 3470 100 {}
C {lab_pin.sym} 3470 100 0 0 {name=l30 lab=bias}
N 3680 70 3680 0 {}
N 3680 100 3700 100 {}
N 3700 100 3700 70 {}
N 3700 70 3680 70 {}
N 3680 130 3680 180 {}
N 3640 100 3630 100 {}
C {lab_pin.sym} 3630 100 0 0 {name=l31 lab=bias}
N 3840 70 3840 0 {}
N 3840 100 3860 100 {}
N 3860 100 3860 70 {}
N 3860 70 3840 70 {}
N 3840 130 3840 180 {}
N 3800 100 3790 100 {}
C {lab_pin.sym} 3790 100 0 0 {name=l32 lab=bias}
T {3.5 uA, short for little
capacitance on first} 1410 520 0 0 0.18 0.18 {layer=4}
T {L1 to L17: seventeen bias units, 7.4 uA} 1410 220 0 0 0.18 0.18 {layer=4}
T {TAIL} 340 -50 0 0 0.3 0.3 {layer=8}
T {INPUT PAIR AND MIRROR LOAD} 560 -50 0 0 0.3 0.3 {layer=8}
T {COMPENSATION} 930 -50 0 0 0.3 0.3 {layer=8}
T {SECOND STAGE} 1320 -50 0 0 0.3 0.3 {layer=8}
T {Input pair: 3200 um2 each for 0.27 mV of pair offset, and W/L of 50
holds it at the weak edge of moderate inversion (gm/Id 20 /V at 0.43
uA, 26 /V in weak inversion), which saves the tail's headroom at the
slow corner. The body sits on the output, which is VREF: a body on vdd
carries supply ripple through the large gate capacitance into va and
vb, whose impedances differ (41 dB of supply rejection at 1 kHz), and
a body on the tail leaves the pair in triode when hot, where its
sources fall with VEB. On VREF the body is quiet, raises the threshold
when hot and lowers it slightly when cold, where the tail needs the
room.} 140 740 0 0 0.2 0.2 {}
T {Mirror load: two 20 um gates in series, since the models stop at L =
20 um. W/L of 0.64 puts the stack's VGS at 0.58 V at tt and 0.52 to
0.57 V at 105 C, so the pair keeps 0.23 V of VSD at fs, 105 C, where
the fast lvt pair's VSG is only 0.16 V; 1020 um2 a side keeps the
load's share of the offset small.} 140 900 0 0 0.2 0.2 {}
T {Seventeen units: with thirteen, the stage's low gm left 8 dB of gain
margin at the fast corner. They give 7.4 uA at tt and 8.7 uA at fast,
of which VREF's load takes 3.9 and 5.3 uA and N3 the rest, 2.7 to 3.5
uA over the corners. There N3's VGS is within 13 mV of the mirror's, so
the pair's drains sit within 13 mV of each other (+9 mV at slow, -12
mV at fast).} 1320 740 0 0 0.2 0.2 {}
