v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TUPREF BIAS} 40 -200 0 0 0.4 0.4 {layer=8}
N 40 0 2780 0 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 60 0 1 {name=p3 lab=vref}
C {iopin.sym} 2720 140 0 0 {name=p45 lab=bias_amp}
C {iopin.sym} 2720 260 0 0 {name=p47 lab=bias_p}
C {iopin.sym} 2720 510 0 0 {name=p41 lab=bias_pc}
C {iopin.sym} 2720 200 0 0 {name=p46 lab=bias_nc}
N 40 1000 2780 1000 {}
N 40 60 700 60 {}
N 700 60 700 90 {}
N 260 60 260 90 {}
C {sky130_fd_pr/res_high_po.sym} 260 120 2 0 {name=Rref1 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 260 200 2 0 {name=Rref2 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 260 280 2 0 {name=Rref3 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 260 360 2 0 {name=Rref4 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 260 440 2 0 {name=Rref5 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 260 520 2 0 {name=Rref6 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 260 600 2 0 {name=Rref7 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 0 {name=Mref1 model=nfet_01v8 spiceprefix=X L=20 W=20 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 780 0 0 {name=Mref2 model=nfet_01v8 spiceprefix=X L=20 W=20 nf=2 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 700 120 2 0 {name=Ra1 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 700 200 2 0 {name=Ra2 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 700 280 2 0 {name=Ra3 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 700 360 2 0 {name=Ra4 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 700 440 2 0 {name=Ra5 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 700 520 2 0 {name=Ra6 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 700 600 2 0 {name=Ra7 model=res_high_po spiceprefix=X W=0.35 L=500 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 1 {name=Mrefa model=nfet_01v8 spiceprefix=X L=8 W=4 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=Mamp model=nfet_01v8 spiceprefix=X L=8 W=9 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1920 700 0 0 {name=Mpk model=nfet_01v8 spiceprefix=X L=8 W=8 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=Mp1 model=nfet_01v8 spiceprefix=X L=20 W=21 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1920 900 0 0 {name=Mp2 model=nfet_01v8 spiceprefix=X L=20 W=21 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2370 540 0 0 {name=Mpck model=nfet_01v8 spiceprefix=X L=8 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2370 620 0 0 {name=Mpc1 model=nfet_01v8 spiceprefix=X L=20 W=10.5 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2370 700 0 0 {name=Mpc2 model=nfet_01v8 spiceprefix=X L=20 W=10.5 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1040 140 0 0 {name=Pamp model=pfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 500 0 0 {name=Pr1 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=Pr2 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 300 0 0 {name=Pr3 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=Pr4 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 100 0 0 {name=Pr5 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=Dr model=pfet_01v8 spiceprefix=X L=4 W=16 nf=2 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 2390 120 2 1 {name=Rx1 model=res_high_po spiceprefix=X W=0.35 L=575 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 2390 200 2 1 {name=Rx2 model=res_high_po spiceprefix=X W=0.35 L=575 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 2390 280 2 1 {name=Rx3 model=res_high_po spiceprefix=X W=0.35 L=575 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 2390 360 2 1 {name=Rx4 model=res_high_po spiceprefix=X W=0.35 L=575 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2370 460 0 0 {name=Dpc model=pfet_01v8 spiceprefix=X L=4 W=8 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1470 140 0 0 {name=Pnc model=pfet_01v8 spiceprefix=X L=8 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1470 240 0 0 {name=Mncd model=nfet_01v8 spiceprefix=X L=8 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1470 340 0 0 {name=Mncb model=nfet_01v8 spiceprefix=X L=20 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1470 440 0 0 {name=Mncc model=nfet_01v8 spiceprefix=X L=20 W=1 nf=1 mult=1 m=1}
N 280 120 390 120 {}
T {0.5 MOhm strip, 7 for 3.5
MOhm} 405 95 0 0 0.18 0.18 {layer=4}
N 260 150 260 170 {}
C {lab_pin.sym} 260 160 0 1 {name=l4 lab=ref1}
N 280 200 390 200 {}
T {Rref2 to Rref7: same strip} 405 175 0 0 0.18 0.18 {layer=4}
N 260 230 260 250 {}
C {lab_pin.sym} 260 240 0 1 {name=l5 lab=ref2}
N 280 280 390 280 {}
N 260 310 260 330 {}
C {lab_pin.sym} 260 320 0 1 {name=l6 lab=ref3}
N 280 360 390 360 {}
N 260 390 260 410 {}
C {lab_pin.sym} 260 400 0 1 {name=l7 lab=ref4}
N 280 440 390 440 {}
N 260 470 260 490 {}
C {lab_pin.sym} 260 480 0 1 {name=l8 lab=ref5}
N 280 520 390 520 {}
N 260 550 260 570 {}
C {lab_pin.sym} 260 560 0 1 {name=l9 lab=ref6}
N 280 600 390 600 {}
N 260 630 260 670 {}
C {lab_pin.sym} 260 650 0 1 {name=l10 lab=nref}
N 260 700 390 700 {}
N 220 700 200 700 {}
T {0.2 uA diode, 40 um gate for
low flicker} 405 675 0 0 0.18 0.18 {layer=4}
N 260 730 260 750 {}
C {lab_pin.sym} 260 740 0 1 {name=l11 lab=nref_stack}
N 260 780 390 780 {}
N 220 780 200 780 {}
T {stack element} 405 755 0 0 0.18 0.18 {layer=4}
N 200 650 200 780 {}
N 200 650 260 650 {}
N 260 810 260 1000 {}
N 390 120 390 1000 {}
N 720 120 830 120 {}
T {0.5 MOhm strip, 7 for 3.5
MOhm} 845 95 0 0 0.18 0.18 {layer=4}
N 700 150 700 170 {}
C {lab_pin.sym} 700 160 0 1 {name=l12 lab=refa1}
N 720 200 830 200 {}
T {Ra2 to Ra7: same strip} 845 175 0 0 0.18 0.18 {layer=4}
N 700 230 700 250 {}
C {lab_pin.sym} 700 240 0 1 {name=l13 lab=refa2}
N 720 280 830 280 {}
N 700 310 700 330 {}
C {lab_pin.sym} 700 320 0 1 {name=l14 lab=refa3}
N 720 360 830 360 {}
N 700 390 700 410 {}
C {lab_pin.sym} 700 400 0 1 {name=l15 lab=refa4}
N 720 440 830 440 {}
N 700 470 700 490 {}
C {lab_pin.sym} 700 480 0 1 {name=l16 lab=refa5}
N 720 520 830 520 {}
N 700 550 700 570 {}
C {lab_pin.sym} 700 560 0 1 {name=l17 lab=refa6}
N 720 600 830 600 {}
N 830 120 830 1000 {}
N 700 630 700 670 {}
C {lab_pin.sym} 700 650 0 0 {name=l18 lab=nrefa}
N 700 700 680 700 {}
N 680 700 680 730 {}
N 680 730 700 730 {}
N 700 730 700 1000 {}
N 740 700 1020 700 {}
N 700 650 800 650 {}
N 800 650 800 700 {}
N 1060 700 1080 700 {}
N 1080 700 1080 730 {}
N 1080 730 1060 730 {}
N 1060 730 1060 1000 {}
N 1060 140 1080 140 {}
N 1080 140 1080 110 {}
N 1080 110 1060 110 {}
N 1060 110 1060 0 {}
N 1020 140 1000 140 {}
N 1000 140 1000 200 {}
N 1000 200 1060 200 {}
N 1060 170 1060 200 {}
N 1060 200 1060 670 {}
C {lab_pin.sym} 1060 420 0 1 {name=l19 lab=bias_amp}
T {0.2 uA diode, two
mirror units} 590 780 0 0 0.18 0.18 {layer=4}
T {0.44 uA in the
amplifier unit} 1100 735 0 0 0.18 0.18 {layer=4}
T {one amplifier unit at
0.44 uA} 1205 115 0 0 0.18 0.18 {layer=4}
N 1060 200 1370 200 {}
N 1370 200 1370 140 {}
N 1370 140 1450 140 {}
N 1490 140 1510 140 {}
N 1510 140 1510 110 {}
N 1510 110 1490 110 {}
T {about 0.15 uA, a third of
an amplifier unit} 1635 115 0 0 0.18 0.18 {layer=4}
N 1490 110 1490 0 {}
N 1490 170 1490 210 {}
C {lab_pin.sym} 1490 190 0 1 {name=l20 lab=bias_nc}
N 1490 240 1620 240 {}
N 1450 240 1430 240 {}
T {cascode replica} 1635 215 0 0 0.18 0.18 {layer=4}
N 1490 270 1490 310 {}
C {lab_pin.sym} 1490 290 0 1 {name=l21 lab=ncx}
N 1490 340 1620 340 {}
N 1450 340 1430 340 {}
T {triode pair, sets the mirror
drain voltage} 1635 315 0 0 0.18 0.18 {layer=4}
N 1490 370 1490 410 {}
C {lab_pin.sym} 1490 390 0 1 {name=l22 lab=ncy}
N 1490 440 1620 440 {}
N 1450 440 1430 440 {}
T {triode pair} 1635 415 0 0 0.18 0.18 {layer=4}
N 1430 190 1430 440 {}
N 1430 190 1490 190 {}
N 1490 470 1490 1000 {}
N 1620 240 1620 1000 {}
N 1940 100 1960 100 {}
N 1960 100 1960 70 {}
N 1960 70 1940 70 {}
N 1900 100 1880 100 {}
T {Pr2 to Pr5: stack elements} 2085 75 0 0 0.18 0.18 {layer=4}
N 1940 130 1940 170 {}
C {lab_pin.sym} 1940 150 0 1 {name=l23 lab=pr4}
N 1940 200 2070 200 {}
N 1900 200 1880 200 {}
N 1940 230 1940 270 {}
C {lab_pin.sym} 1940 250 0 1 {name=l24 lab=pr3}
N 1940 300 2070 300 {}
N 1900 300 1880 300 {}
N 1940 330 1940 370 {}
C {lab_pin.sym} 1940 350 0 1 {name=l25 lab=pr2}
N 1940 400 2070 400 {}
N 1900 400 1880 400 {}
N 1940 430 1940 470 {}
C {lab_pin.sym} 1940 450 0 1 {name=l26 lab=pr1}
N 1940 500 2070 500 {}
N 1900 500 1880 500 {}
T {half of a P1 element} 2085 475 0 0 0.18 0.18 {layer=4}
N 1940 70 1940 0 {}
N 1880 100 1880 500 {}
C {lab_pin.sym} 1880 500 0 0 {name=l27 lab=bias_p}
N 1940 530 1940 570 {}
C {lab_pin.sym} 1940 550 0 1 {name=l28 lab=replica_drain}
N 1940 600 2070 600 {}
N 1900 600 1880 600 {}
C {lab_pin.sym} 1880 600 0 0 {name=l29 lab=bias_pc}
T {half of the P1 cascode} 2085 575 0 0 0.18 0.18 {layer=4}
N 2070 0 2070 600 {}
N 1940 630 1940 670 {}
C {lab_pin.sym} 1940 650 0 1 {name=l30 lab=bias_p}
N 1940 700 2070 700 {}
N 1900 700 1880 700 {}
C {lab_pin.sym} 1880 700 0 0 {name=l31 lab=bias_nc}
T {cascode at the density of C1} 2085 675 0 0 0.18 0.18 {layer=4}
N 1940 730 1940 770 {}
C {lab_pin.sym} 1940 750 0 1 {name=l32 lab=p_cascode}
N 1940 800 2070 800 {}
N 1900 800 1880 800 {}
T {0.2 uA into the source
replica} 2085 775 0 0 0.18 0.18 {layer=4}
N 1940 830 1940 870 {}
C {lab_pin.sym} 1940 850 0 1 {name=l33 lab=p_stack}
N 1940 900 2070 900 {}
N 1900 900 1880 900 {}
T {stack element} 2085 875 0 0 0.18 0.18 {layer=4}
N 1880 800 1880 900 {}
C {lab_pin.sym} 1880 850 0 0 {name=l34 lab=nref}
N 1940 930 1940 1000 {}
N 2070 700 2070 1000 {}
N 2390 0 2390 90 {}
T {0.57 MOhm strip, 4 for Rx} 2535 95 0 0 0.18 0.18 {layer=4}
N 2390 150 2390 170 {}
C {lab_pin.sym} 2390 160 0 1 {name=l35 lab=rx1}
T {Rx2 to Rx4: same strip} 2535 175 0 0 0.18 0.18 {layer=4}
N 2390 230 2390 250 {}
C {lab_pin.sym} 2390 240 0 1 {name=l36 lab=rx2}
N 2390 310 2390 330 {}
C {lab_pin.sym} 2390 320 0 1 {name=l37 lab=rx3}
N 2370 120 2290 120 {}
N 2370 200 2290 200 {}
N 2370 280 2290 280 {}
N 2370 360 2290 360 {}
N 2290 120 2290 360 {}
C {lab_pin.sym} 2290 360 0 0 {name=l38 lab=vss}
N 2390 390 2390 430 {}
C {lab_pin.sym} 2390 410 0 1 {name=l39 lab=cascode_source}
N 2390 460 2520 460 {}
N 2350 460 2330 460 {}
T {quarter of a cascode, same
density} 2535 435 0 0 0.18 0.18 {layer=4}
N 2520 0 2520 460 {}
N 2330 460 2330 510 {}
N 2330 510 2390 510 {}
N 2390 490 2390 510 {}
N 2390 540 2520 540 {}
N 2350 540 2330 540 {}
C {lab_pin.sym} 2330 540 0 0 {name=l40 lab=bias_nc}
T {cascode, W/L 1/8 so that it keeps 30
mV above VDSAT at ss, -40 C, 1.62 V} 2535 515 0 0 0.18 0.18 {layer=4}
N 2390 510 2720 510 {}
N 2390 570 2390 590 {}
C {lab_pin.sym} 2390 580 0 1 {name=l42 lab=pc_cascode}
N 2390 620 2520 620 {}
N 2350 620 2330 620 {}
T {0.1 uA into the cascode
replica} 2535 595 0 0 0.18 0.18 {layer=4}
N 2390 650 2390 670 {}
C {lab_pin.sym} 2390 660 0 1 {name=l43 lab=pc_stack}
N 2390 700 2520 700 {}
N 2350 700 2330 700 {}
T {stack element} 2535 675 0 0 0.18 0.18 {layer=4}
N 2330 620 2330 700 {}
C {lab_pin.sym} 2330 660 0 0 {name=l44 lab=nref}
N 2390 730 2390 1000 {}
N 2520 540 2520 1000 {}
T {REFERENCE CURRENT FROM VREF} 160 -50 0 0 0.3 0.3 {layer=8}
T {AMPLIFIER REFERENCE} 600 -50 0 0 0.3 0.3 {layer=8}
T {NMOS CASCODE GATE LINE} 1370 -50 0 0 0.3 0.3 {layer=8}
T {FILTER SOURCE GATE LINE} 1820 -50 0 0 0.3 0.3 {layer=8}
T {PMOS CASCODE GATE LINE} 2270 -50 0 0 0.3 0.3 {layer=8}
T {The amplifier's bias has a reference of its own with small
gates, so that it follows VREF within microseconds at start-
up. The filter's mirrors carry about 40 pF of gate for low
flicker noise and take about a millisecond to settle, which
held the core's start-up in a relaxation cycle when the
amplifier shared them.} 600 1040 0 0 0.2 0.2 {}
T {Fed from the amplifier's line, since the
cascoded sinks need bias_nc before bias_p
can start.} 1370 1040 0 0 0.2 0.2 {}
T {Filter mirror outputs (Mpk, Mpck and below)
are cascoded on bias_nc, so that the
replicas above them hold both gate lines on
vdd under ripple. A wide-swing replica: half
of P1 under half of its cascode, so P1 and
P2 copy 0.2 uA at their own source-drain
voltage.} 1820 1040 0 0 0.2 0.2 {}
T {The cascodes' sources sit 0.1 uA times Rx
below vdd, 0.23 V at tt and 0.20 (cold) to
0.25 V (hot) at the corners, since the
current comes from VREF over the same
resistor type. That keeps P1, P2 and Pr1 at
least 64 mV above VDSAT, whose 83 mV at ff,
105 C is the highest.} 2270 1040 0 0 0.2 0.2 {}
