v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TUPREF FILTER} 40 -200 0 0 0.4 0.4 {layer=8}
N 40 0 4600 0 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 1500 0 1 {name=p2 lab=vss}
C {iopin.sym} 1070 150 0 1 {name=p11 lab=vin}
C {iopin.sym} 4320 650 0 0 {name=p62 lab=vout}
C {iopin.sym} 40 150 0 1 {name=p5 lab=trim_mode}
C {iopin.sym} 40 250 0 1 {name=p6 lab=hold}
C {iopin.sym} 1900 250 0 1 {name=p21 lab=bias_p}
C {iopin.sym} 1900 560 0 1 {name=p25 lab=bias_pc}
C {iopin.sym} 1900 1300 0 1 {name=p29 lab=bias_nc}
C {iopin.sym} 3250 1360 0 1 {name=p63 lab=gate1}
C {iopin.sym} 3450 1360 0 0 {name=p64 lab=gate2}
C {iopin.sym} 2350 380 0 0 {name=p22 lab=bias_p_filtered}
C {iopin.sym} 2300 740 0 1 {name=p28 lab=bias_pc_filtered}
N 40 1500 4600 1500 {}
C {sky130_fd_pr/res_high_po.sym} 1150 200 2 1 {name=R1 model=res_high_po spiceprefix=X W=0.35 L=250 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 1150 280 2 1 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=250 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 1150 360 2 1 {name=R3 model=res_high_po spiceprefix=X W=0.35 L=250 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 1150 440 2 1 {name=R4 model=res_high_po spiceprefix=X W=0.35 L=250 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 280 150 0 0 {name=Iap1 model=pfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 280 250 0 0 {name=Iap2 model=pfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 280 420 0 0 {name=Ian1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 1 {name=Ian2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 780 250 0 0 {name=Ibp model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 780 420 0 0 {name=Ibn model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1380 330 0 0 {name=Tn model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1630 330 2 1 {name=Tp model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3330 1050 0 0 {name=Sm model=nfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2080 310 0 0 {name=Sp model=nfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2080 620 0 0 {name=Sc model=nfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 720 2 1 {name=Cs model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=28 m=28}
C {sky130_fd_pr/nfet_01v8.sym} 3120 800 0 1 {name=M11 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3120 900 0 1 {name=M12 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1000 0 1 {name=M13 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1100 0 1 {name=M14 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1200 0 1 {name=M15 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1300 0 1 {name=M16 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3120 700 0 1 {name=C1 model=nfet_01v8 spiceprefix=X L=8 W=16 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 800 0 0 {name=M21 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 900 0 0 {name=M22 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1000 0 0 {name=M23 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1100 0 0 {name=M24 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1200 0 0 {name=M25 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1300 0 0 {name=M26 model=nfet_01v8 spiceprefix=X L=20 W=32 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 700 0 0 {name=C2 model=nfet_01v8 spiceprefix=X L=8 W=16 nf=2 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2580 100 0 0 {name=Kc1 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2580 200 0 0 {name=Kc2 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2580 300 0 0 {name=Kc3 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2580 400 0 0 {name=Kc4 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2580 500 0 0 {name=Kc5 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2580 600 0 0 {name=Kc6 model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=Kp model=pfet_01v8 spiceprefix=X L=20 W=40 nf=4 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=Knc model=nfet_01v8 spiceprefix=X L=20 W=20 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 700 0 0 {name=Ko1 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 800 0 0 {name=Ko2 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 900 0 0 {name=Ko3 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1000 0 0 {name=Ko4 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1100 0 0 {name=Ko5 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1200 0 0 {name=Ko6 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1300 0 0 {name=Ko7 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1400 0 0 {name=Ko8 model=nfet_01v8 spiceprefix=X L=20 W=30 nf=2 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3120 500 0 1 {name=P11 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3120 400 0 1 {name=P12 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3120 300 0 1 {name=P13 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3120 200 0 1 {name=P14 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3120 100 0 1 {name=P15 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3120 600 0 1 {name=D1 model=pfet_01v8 spiceprefix=X L=4 W=32 nf=2 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3580 500 0 0 {name=P21 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3580 400 0 0 {name=P22 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3580 300 0 0 {name=P23 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3580 200 0 0 {name=P24 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3580 100 0 0 {name=P25 model=pfet_01v8 spiceprefix=X L=20 W=80 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 3580 600 0 0 {name=D2 model=pfet_01v8 spiceprefix=X L=4 W=32 nf=2 mult=1 m=1}
N 300 120 300 0 {}
N 300 150 320 150 {}
N 320 150 320 120 {}
N 320 120 300 120 {}
N 300 180 300 220 {}
C {lab_pin.sym} 300 200 0 1 {name=l3 lab=trim_stack}
N 300 250 340 250 {}
C {lab_pin.sym} 340 250 0 1 {name=l4 lab=vdd}
N 300 280 300 390 {}
N 540 390 540 330 {}
N 540 330 300 330 {}
N 300 450 300 1500 {}
N 300 420 320 420 {}
N 320 420 320 450 {}
N 320 450 300 450 {}
N 540 450 540 1500 {}
N 540 420 520 420 {}
N 520 420 520 450 {}
N 520 450 540 450 {}
N 40 150 260 150 {}
N 40 250 260 250 {}
N 260 420 240 420 {}
C {lab_pin.sym} 240 420 0 0 {name=l7 lab=trim_mode}
N 580 420 600 420 {}
C {lab_pin.sym} 600 420 0 1 {name=l8 lab=hold}
N 800 220 800 0 {}
N 800 250 820 250 {}
N 820 250 820 220 {}
N 820 220 800 220 {}
N 800 450 800 1500 {}
N 800 420 820 420 {}
N 820 420 820 450 {}
N 820 450 800 450 {}
N 800 280 800 390 {}
N 760 250 740 250 {}
N 740 250 740 420 {}
N 740 420 760 420 {}
N 540 330 740 330 {}
C {lab_wire.sym} 650 330 0 0 {name=l9 lab=trim_bar}
N 800 330 880 330 {}
C {lab_pin.sym} 880 330 0 1 {name=l10 lab=trim}
T {NOR of trim_mode and hold,
series pair at twice the width} 90 40 0 0 0.18 0.18 {layer=4}
T {series pair} 120 270 0 0 0.18 0.18 {layer=4}
T {NOR pull-down, slow
edges are fine} 90 470 0 0 0.18 0.18 {layer=4}
T {NOR pull-down} 560 470 0 0 0.18 0.18 {layer=4}
T {second inverter,
full vdd swing} 880 180 0 0 0.18 0.18 {layer=4}
T {second inverter} 880 460 0 0 0.18 0.18 {layer=4}
N 1070 150 1650 150 {}
N 1150 150 1150 170 {}
N 1130 200 1090 200 {}
N 1150 230 1150 250 {}
C {lab_pin.sym} 1150 240 0 1 {name=l12 lab=rs1}
N 1130 280 1090 280 {}
N 1150 310 1150 330 {}
C {lab_pin.sym} 1150 320 0 1 {name=l13 lab=rs2}
N 1130 360 1090 360 {}
N 1150 390 1150 410 {}
C {lab_pin.sym} 1150 400 0 1 {name=l14 lab=rs3}
N 1130 440 1090 440 {}
N 1090 200 1090 440 {}
C {lab_pin.sym} 1090 440 0 0 {name=l15 lab=vss}
N 1150 470 1150 520 {}
N 1150 520 1750 520 {}
C {lab_pin.sym} 1750 520 0 1 {name=l16 lab=vout}
T {250 kOhm strip, 4 for 1 MOhm;
R2 to R4 the same} 1010 560 0 0 0.18 0.18 {layer=4}
N 1400 300 1400 150 {}
N 1400 360 1400 520 {}
N 1650 300 1650 150 {}
N 1650 360 1650 520 {}
N 1360 330 1340 330 {}
C {lab_pin.sym} 1340 330 0 0 {name=l17 lab=trim}
N 1400 330 1440 330 {}
C {lab_pin.sym} 1440 330 0 1 {name=l18 lab=vss}
N 1610 330 1590 330 {}
C {lab_pin.sym} 1590 330 0 0 {name=l19 lab=trim_bar}
N 1650 330 1690 330 {}
C {lab_pin.sym} 1690 330 0 1 {name=l20 lab=vdd}
T {bypass, weak
at 1.2 V} 1420 380 0 0 0.18 0.18 {layer=4}
T {bypass, about
10 kOhm on} 1670 380 0 0 0.18 0.18 {layer=4}
N 2040 70 2040 0 {}
N 2040 70 2040 130 {}
N 2000 100 1980 100 {}
N 1980 100 1980 250 {}
N 1900 250 2100 250 {}
N 2100 280 2100 250 {}
N 2100 340 2100 380 {}
N 2100 380 2350 380 {}
N 2060 310 2040 310 {}
C {lab_pin.sym} 2040 310 0 0 {name=l23 lab=trim}
N 2100 310 2140 310 {}
C {lab_pin.sym} 2140 310 0 1 {name=l24 lab=vss}
T {6 pF to vdd on the
bias cell side} 2160 60 0 0 0.18 0.18 {layer=4}
T {bias_p filter short;
NMOS, since the line
sits at 0.3 to 0.95 V} 2200 290 0 0 0.18 0.18 {layer=4}
N 1900 560 2100 560 {}
N 2100 590 2100 560 {}
N 2100 650 2100 700 {}
N 2100 700 2540 700 {}
N 2060 620 2040 620 {}
C {lab_pin.sym} 2040 620 0 0 {name=l26 lab=trim}
N 2100 620 2140 620 {}
C {lab_pin.sym} 2140 620 0 1 {name=l27 lab=vss}
N 2300 700 2300 740 {}
T {bias_pc filter short} 2200 600 0 0 0.18 0.18 {layer=4}
N 2600 0 2600 70 {}
N 2600 70 2600 130 {}
N 2600 130 2600 170 {}
N 2560 100 2540 100 {}
N 2600 170 2600 230 {}
N 2600 230 2600 270 {}
N 2560 200 2540 200 {}
N 2600 270 2600 330 {}
N 2600 330 2600 370 {}
N 2560 300 2540 300 {}
N 2600 370 2600 430 {}
N 2600 430 2600 470 {}
N 2560 400 2540 400 {}
N 2600 470 2600 530 {}
N 2600 530 2600 570 {}
N 2560 500 2540 500 {}
N 2600 570 2600 630 {}
N 2560 600 2540 600 {}
N 2540 100 2540 700 {}
T {Kc1: 6.6 pF unit,
against the cascodes'
gate-drain overlap; Kc2
to Kc6: 6.6 pF units} 2710 80 0 0 0.18 0.18 {layer=4}
N 1900 1300 1980 1300 {}
N 1980 1300 1980 1400 {}
N 1980 1400 2060 1400 {}
N 2100 1370 2100 1430 {}
N 2100 1430 2100 1500 {}
T {3 pF to vss} 2210 1380 0 0 0.18 0.18 {layer=4}
N 3100 70 3100 0 {}
N 3100 100 3080 100 {}
N 3080 100 3080 70 {}
N 3080 70 3100 70 {}
N 3100 130 3100 170 {}
C {lab_pin.sym} 3100 150 0 0 {name=l30 lab=p1s4}
N 3100 230 3100 270 {}
C {lab_pin.sym} 3100 250 0 0 {name=l31 lab=p1s3}
N 3100 330 3100 370 {}
C {lab_pin.sym} 3100 350 0 0 {name=l32 lab=p1s2}
N 3100 430 3100 470 {}
C {lab_pin.sym} 3100 450 0 0 {name=l33 lab=p1s1}
N 3100 530 3100 570 {}
C {lab_pin.sym} 3100 550 0 0 {name=l34 lab=s1}
N 3100 630 3100 670 {}
N 3100 730 3100 770 {}
C {lab_pin.sym} 3100 750 0 0 {name=l35 lab=d1}
N 3100 830 3100 870 {}
C {lab_pin.sym} 3100 850 0 0 {name=l36 lab=m1s1}
N 3100 930 3100 970 {}
C {lab_pin.sym} 3100 950 0 0 {name=l37 lab=m1s2}
N 3100 1030 3100 1070 {}
C {lab_pin.sym} 3100 1050 0 0 {name=l38 lab=m1s3}
N 3100 1130 3100 1170 {}
C {lab_pin.sym} 3100 1150 0 0 {name=l39 lab=m1s4}
N 3100 1230 3100 1270 {}
C {lab_pin.sym} 3100 1250 0 0 {name=l40 lab=m1s5}
N 3100 1330 3100 1500 {}
N 3100 1300 3080 1300 {}
N 3080 1300 3080 1330 {}
N 3080 1330 3100 1330 {}
N 3100 200 2970 200 {}
N 3100 300 2970 300 {}
N 3100 400 2970 400 {}
N 3100 500 2970 500 {}
N 3100 600 2970 600 {}
N 2970 200 2970 600 {}
N 2970 600 2970 0 {}
N 3100 700 2970 700 {}
N 3100 800 2970 800 {}
N 3100 900 2970 900 {}
N 3100 1000 2970 1000 {}
N 3100 1100 2970 1100 {}
N 3100 1200 2970 1200 {}
N 2970 700 2970 1500 {}
N 3140 800 3250 800 {}
N 3140 900 3250 900 {}
N 3140 1000 3250 1000 {}
N 3140 1100 3250 1100 {}
N 3140 1200 3250 1200 {}
N 3140 1300 3250 1300 {}
N 3140 700 3160 700 {}
C {lab_pin.sym} 3160 700 0 1 {name=l41 lab=bias_nc}
N 3600 70 3600 0 {}
N 3600 100 3620 100 {}
N 3620 100 3620 70 {}
N 3620 70 3600 70 {}
N 3600 130 3600 170 {}
C {lab_pin.sym} 3600 150 0 1 {name=l42 lab=p2s4}
N 3600 230 3600 270 {}
C {lab_pin.sym} 3600 250 0 1 {name=l43 lab=p2s3}
N 3600 330 3600 370 {}
C {lab_pin.sym} 3600 350 0 1 {name=l44 lab=p2s2}
N 3600 430 3600 470 {}
C {lab_pin.sym} 3600 450 0 1 {name=l45 lab=p2s1}
N 3600 530 3600 570 {}
C {lab_pin.sym} 3600 550 0 1 {name=l46 lab=s2}
N 3600 630 3600 670 {}
N 3600 730 3600 770 {}
C {lab_pin.sym} 3600 750 0 1 {name=l47 lab=d2}
N 3600 830 3600 870 {}
C {lab_pin.sym} 3600 850 0 1 {name=l48 lab=m2s1}
N 3600 930 3600 970 {}
C {lab_pin.sym} 3600 950 0 1 {name=l49 lab=m2s2}
N 3600 1030 3600 1070 {}
C {lab_pin.sym} 3600 1050 0 1 {name=l50 lab=m2s3}
N 3600 1130 3600 1170 {}
C {lab_pin.sym} 3600 1150 0 1 {name=l51 lab=m2s4}
N 3600 1230 3600 1270 {}
C {lab_pin.sym} 3600 1250 0 1 {name=l52 lab=m2s5}
N 3600 1330 3600 1500 {}
N 3600 1300 3620 1300 {}
N 3620 1300 3620 1330 {}
N 3620 1330 3600 1330 {}
N 3600 200 3730 200 {}
N 3600 300 3730 300 {}
N 3600 400 3730 400 {}
N 3600 500 3730 500 {}
N 3600 600 3730 600 {}
N 3730 200 3730 600 {}
N 3730 600 3730 0 {}
N 3600 700 3730 700 {}
N 3600 800 3730 800 {}
N 3600 900 3730 900 {}
N 3600 1000 3730 1000 {}
N 3600 1100 3730 1100 {}
N 3600 1200 3730 1200 {}
N 3730 700 3730 1500 {}
N 3560 800 3450 800 {}
N 3560 900 3450 900 {}
N 3560 1000 3450 1000 {}
N 3560 1100 3450 1100 {}
N 3560 1200 3450 1200 {}
N 3560 1300 3450 1300 {}
N 3560 700 3540 700 {}
C {lab_pin.sym} 3540 700 0 0 {name=l53 lab=bias_nc}
N 3140 100 3350 100 {}
N 3350 100 3560 100 {}
N 3140 200 3350 200 {}
N 3350 200 3560 200 {}
N 3140 300 3350 300 {}
N 3350 300 3560 300 {}
N 3140 400 3350 400 {}
N 3350 400 3560 400 {}
N 3140 500 3350 500 {}
N 3350 500 3560 500 {}
N 3350 50 3350 500 {}
C {lab_pin.sym} 3350 50 0 1 {name=l54 lab=bias_p_filtered}
N 3140 600 3350 600 {}
N 3350 600 3560 600 {}
C {lab_wire.sym} 3350 600 0 0 {name=l55 lab=bias_pc_filtered}
N 3100 650 3250 650 {}
N 3250 650 3250 1300 {}
C {lab_wire.sym} 3180 650 0 0 {name=l56 lab=gate1}
N 3450 760 3450 1300 {}
C {lab_pin.sym} 3450 760 0 1 {name=l57 lab=gate2}
N 3350 1020 3350 1000 {}
N 3350 1000 3450 1000 {}
N 3350 1080 3350 1100 {}
N 3350 1100 3250 1100 {}
N 3310 1050 3300 1050 {}
C {lab_pin.sym} 3300 1050 0 0 {name=l58 lab=trim}
N 3350 1050 3390 1050 {}
C {lab_pin.sym} 3390 1050 0 1 {name=l59 lab=vss}
T {Rm short, minimum
junctions for low
leakage} 3260 1150 0 0 0.18 0.18 {layer=4}
T {0.4 uA source, 64 mV or more above
VDSAT, 8000 um2 for matching;
P12 to P15: stack elements} 2770 460 0 0 0.18 0.18 {layer=4}
T {same as P1} 3750 480 0 0 0.18 0.18 {layer=4}
T {cascode of P1, moderate inversion
(gm/Id 18 /V), the pfet bin of lowest gds} 2770 570 0 0 0.18 0.18 {layer=4}
T {cascode of P2, same
as P1's} 3750 580 0 0 0.18 0.18 {layer=4}
T {low-voltage cascode of the diode} 2770 690 0 0 0.18 0.18 {layer=4}
T {cascode, same as
M1's} 3750 690 0 0 0.18 0.18 {layer=4}
T {mirror input, 3840 um2 at 0.4 uA
for matching; M12 to M16: stack
elements} 2770 790 0 0 0.18 0.18 {layer=4}
T {mirror output, same
as M1} 3750 790 0 0 0.18 0.18 {layer=4}
N 3600 650 4190 650 {}
C {lab_wire.sym} 3760 650 0 0 {name=l60 lab=vout}
N 3950 650 3950 690 {}
N 3950 750 3950 780 {}
C {lab_pin.sym} 3950 780 0 0 {name=l61 lab=gate2}
T {50 pF, bottom
plate c1 on vout} 3970 790 0 0 0.18 0.18 {layer=4}
N 4040 650 4040 1400 {}
N 4100 670 4100 730 {}
N 4100 730 4100 770 {}
N 4060 700 4040 700 {}
N 4100 770 4100 830 {}
N 4100 830 4100 870 {}
N 4060 800 4040 800 {}
N 4100 870 4100 930 {}
N 4100 930 4100 970 {}
N 4060 900 4040 900 {}
N 4100 970 4100 1030 {}
N 4100 1030 4100 1070 {}
N 4060 1000 4040 1000 {}
N 4100 1070 4100 1130 {}
N 4100 1130 4100 1170 {}
N 4060 1100 4040 1100 {}
N 4100 1170 4100 1230 {}
N 4100 1230 4100 1270 {}
N 4060 1200 4040 1200 {}
N 4100 1270 4100 1330 {}
N 4100 1330 4100 1370 {}
N 4060 1300 4040 1300 {}
N 4100 1370 4100 1430 {}
N 4100 1430 4100 1500 {}
N 4060 1400 4040 1400 {}
N 4040 650 4320 650 {}
N 3250 1300 3250 1360 {}
N 3450 1300 3450 1360 {}
T {Ko1 to Ko8: 5 pF
units} 4210 680 0 0 0.18 0.18 {layer=4}
T {TRIM MODE BUFFERS} 100 -50 0 0 0.3 0.3 {layer=8}
T {SERIES RESISTOR AND BYPASS} 1030 -50 0 0 0.3 0.3 {layer=8}
T {BIAS LINE FILTERS} 1900 -50 0 0 0.3 0.3 {layer=8}
T {MULTIPLIER} 3050 -50 0 0 0.3 0.3 {layer=8}
T {OUTPUT CAPACITOR} 4100 -50 0 0 0.3 0.3 {layer=8}
T {The bypass closes in trim mode and while
the power-up hold runs.} 100 1540 0 0 0.2 0.2 {}
T {The bias-line filters take milliseconds to settle from
power-up. Shorted in trim mode and during the power-up hold,
they settle with the rest, so the multiplier leaves the
bypass at its equilibrium.} 1900 1670 0 0 0.2 0.2 {}
T {P1 and P2 share their gate noise, which cancels at VOUT only
below the Rm Cs zero, so both gate lines are low-passed to
vdd, the source line by the gates of P1 and P2 themselves
(about 110 pF). The 48 MOhm resistors and Rm (gate2 to
gate1) are tupref_rm cells placed beside this one in the
macro, so that simulation restores their noise.} 1900 1540 0 0 0.2 0.2 {}
T {Above the multiplier zero VOUT sees about
150 kOhm, which passes VREF's white noise at
about -17 dB. 40 pF of gate puts a pole near
25 kHz on that floor.} 4100 1540 0 0 0.2 0.2 {}
