v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TUPREF SUPERVISOR} 40 -900 0 0 0.4 0.4 {layer=8}
C {iopin.sym} 40 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 -660 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 -620 0 1 {name=p3 lab=en}
C {iopin.sym} 40 -580 0 1 {name=p4 lab=ready}
C {iopin.sym} 40 -540 0 1 {name=p5 lab=vdd_sw}
C {iopin.sym} 40 -500 0 1 {name=p6 lab=vout}
C {iopin.sym} 40 -460 0 1 {name=p7 lab=vref}
C {iopin.sym} 40 -420 0 1 {name=p8 lab=va}
C {iopin.sym} 40 -380 0 1 {name=p9 lab=released}
C {iopin.sym} 40 -340 0 1 {name=p10 lab=bias_amp}
C {iopin.sym} 40 -300 0 1 {name=p11 lab=tap}
C {iopin.sym} 40 -260 0 1 {name=p12 lab=vref_held}
C {iopin.sym} 40 -220 0 1 {name=p13 lab=hold_tg}
C {iopin.sym} 40 -180 0 1 {name=p14 lab=hold_rm}
T {ENABLE INPUT ON VDD} 300 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 -650 0 0 {name=Pe1 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
N 380 -680 380 -700 {}
C {lab_pin.sym} 380 -700 0 1 {name=l1 lab=vdd}
N 380 -620 380 -600 {}
C {lab_pin.sym} 380 -600 0 1 {name=l2 lab=en_bar}
N 340 -650 320 -650 {}
C {lab_pin.sym} 320 -650 0 0 {name=l3 lab=en}
N 380 -650 400 -650 {}
C {lab_pin.sym} 400 -650 0 1 {name=l4 lab=vdd}
T {hvt and long: off with EN
at vdig below VDD} 420 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 660 -650 0 0 {name=Pe2 model=pfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
N 680 -680 680 -700 {}
C {lab_pin.sym} 680 -700 0 1 {name=l5 lab=vdd}
N 680 -620 680 -600 {}
C {lab_pin.sym} 680 -600 0 1 {name=l6 lab=enabled}
N 640 -650 620 -650 {}
C {lab_pin.sym} 620 -650 0 0 {name=l7 lab=en_bar}
N 680 -650 700 -650 {}
C {lab_pin.sym} 700 -650 0 1 {name=l8 lab=vdd}
T {full swing on VDD} 720 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 960 -650 0 0 {name=Pe3 model=pfet_01v8 spiceprefix=X L=0.5 W=1.68 nf=1 mult=1 m=1}
N 980 -680 980 -700 {}
C {lab_pin.sym} 980 -700 0 1 {name=l9 lab=vdd}
N 980 -620 980 -600 {}
C {lab_pin.sym} 980 -600 0 1 {name=l10 lab=off}
N 940 -650 920 -650 {}
C {lab_pin.sym} 920 -650 0 0 {name=l11 lab=enabled}
N 980 -650 1000 -650 {}
C {lab_pin.sym} 1000 -650 0 1 {name=l12 lab=vdd}
T {drives the switch gate
and the output clamp} 1020 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 360 250 0 0 {name=Ne1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 380 220 380 200 {}
C {lab_pin.sym} 380 200 0 1 {name=l13 lab=en_bar}
N 380 280 380 300 {}
C {lab_pin.sym} 380 300 0 1 {name=l14 lab=vss}
N 340 250 320 250 {}
C {lab_pin.sym} 320 250 0 0 {name=l15 lab=en}
N 380 250 400 250 {}
C {lab_pin.sym} 400 250 0 1 {name=l16 lab=vss}
T {input inverter on VDD} 420 210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 660 250 0 0 {name=Ne2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 680 220 680 200 {}
C {lab_pin.sym} 680 200 0 1 {name=l17 lab=enabled}
N 680 280 680 300 {}
C {lab_pin.sym} 680 300 0 1 {name=l18 lab=vss}
N 640 250 620 250 {}
C {lab_pin.sym} 620 250 0 0 {name=l19 lab=en_bar}
N 680 250 700 250 {}
C {lab_pin.sym} 700 250 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 250 0 0 {name=Ne3 model=nfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
N 980 220 980 200 {}
C {lab_pin.sym} 980 200 0 1 {name=l21 lab=off}
N 980 280 980 300 {}
C {lab_pin.sym} 980 300 0 1 {name=l22 lab=vss}
N 940 250 920 250 {}
C {lab_pin.sym} 920 250 0 0 {name=l23 lab=enabled}
N 980 250 1000 250 {}
C {lab_pin.sym} 1000 250 0 1 {name=l24 lab=vss}
T {POWER SWITCH AND OUTPUT CLAMP} 1400 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -650 0 0 {name=Ph model=pfet_01v8 spiceprefix=X L=0.5 W=20 nf=4 mult=1 m=1}
N 1480 -680 1480 -700 {}
C {lab_pin.sym} 1480 -700 0 1 {name=l25 lab=vdd}
N 1480 -620 1480 -600 {}
C {lab_pin.sym} 1480 -600 0 1 {name=l26 lab=vdd_sw}
N 1440 -650 1420 -650 {}
C {lab_pin.sym} 1420 -650 0 0 {name=l27 lab=off}
N 1480 -650 1500 -650 {}
C {lab_pin.sym} 1500 -650 0 1 {name=l28 lab=vdd}
T {5 mV drop at 10.2 uA (tt)} 1520 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1460 250 0 0 {name=Nclamp model=nfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
N 1480 220 1480 200 {}
C {lab_pin.sym} 1480 200 0 1 {name=l29 lab=vout}
N 1480 280 1480 300 {}
C {lab_pin.sym} 1480 300 0 1 {name=l30 lab=vss}
N 1440 250 1420 250 {}
C {lab_pin.sym} 1420 250 0 0 {name=l31 lab=off}
N 1480 250 1500 250 {}
C {lab_pin.sym} 1500 250 0 1 {name=l32 lab=vss}
T {holds VOUT at VSS
while EN is low} 1520 210 0 0 0.15 0.15 {layer=4}
T {BIAS} 1900 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -650 0 0 {name=Pb1 model=pfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 1980 -680 1980 -700 {}
C {lab_pin.sym} 1980 -700 0 1 {name=l33 lab=vdd_sw}
N 1980 -620 1980 -600 {}
C {lab_pin.sym} 1980 -600 0 1 {name=l34 lab=nb1}
N 1940 -650 1920 -650 {}
C {lab_pin.sym} 1920 -650 0 0 {name=l35 lab=bias_amp}
N 1980 -650 2000 -650 {}
C {lab_pin.sym} 2000 -650 0 1 {name=l36 lab=vdd_sw}
T {22.6 nA (tt) from the
amplifier bias; W = 0.42
has a bad ss bin at L = 20} 2020 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -650 0 0 {name=Pb2 model=pfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 2280 -680 2280 -700 {}
C {lab_pin.sym} 2280 -700 0 1 {name=l37 lab=nb1}
N 2280 -620 2280 -600 {}
C {lab_pin.sym} 2280 -600 0 1 {name=l38 lab=nbias}
N 2240 -650 2220 -650 {}
C {lab_pin.sym} 2220 -650 0 0 {name=l39 lab=bias_amp}
N 2280 -650 2300 -650 {}
C {lab_pin.sym} 2300 -650 0 1 {name=l40 lab=vdd_sw}
C {sky130_fd_pr/nfet_01v8.sym} 1960 250 0 0 {name=Nb model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 1980 220 1980 200 {}
C {lab_pin.sym} 1980 200 0 1 {name=l41 lab=nbias}
N 1980 280 1980 300 {}
C {lab_pin.sym} 1980 300 0 1 {name=l42 lab=vss}
N 1940 250 1920 250 {}
C {lab_pin.sym} 1920 250 0 0 {name=l43 lab=nbias}
N 1980 250 2000 250 {}
C {lab_pin.sym} 2000 250 0 1 {name=l44 lab=vss}
T {reference of the nA sinks} 2020 210 0 0 0.15 0.15 {layer=4}
T {SUPPLY COMPARATOR} 2700 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -650 0 0 {name=Psa model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
N 2780 -680 2780 -700 {}
C {lab_pin.sym} 2780 -700 0 1 {name=l45 lab=vdd_sw}
N 2780 -620 2780 -600 {}
C {lab_pin.sym} 2780 -600 0 1 {name=l46 lab=sxa}
N 2740 -650 2720 -650 {}
C {lab_pin.sym} 2720 -650 0 0 {name=l47 lab=sxa}
N 2780 -650 2800 -650 {}
C {lab_pin.sym} 2800 -650 0 1 {name=l48 lab=vdd_sw}
T {mirror load, VSG 0.87 V (tt)} 2820 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -650 0 0 {name=Psb model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
N 3080 -680 3080 -700 {}
C {lab_pin.sym} 3080 -700 0 1 {name=l49 lab=vdd_sw}
N 3080 -620 3080 -600 {}
C {lab_pin.sym} 3080 -600 0 1 {name=l50 lab=sxb}
N 3040 -650 3020 -650 {}
C {lab_pin.sym} 3020 -650 0 0 {name=l51 lab=sxa}
N 3080 -650 3100 -650 {}
C {lab_pin.sym} 3100 -650 0 1 {name=l52 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -650 0 0 {name=Pso model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
N 3380 -680 3380 -700 {}
C {lab_pin.sym} 3380 -700 0 1 {name=l53 lab=vdd_sw}
N 3380 -620 3380 -600 {}
C {lab_pin.sym} 3380 -600 0 1 {name=l54 lab=supply_bad}
N 3340 -650 3320 -650 {}
C {lab_pin.sym} 3320 -650 0 0 {name=l55 lab=sxb}
N 3380 -650 3400 -650 {}
C {lab_pin.sym} 3400 -650 0 1 {name=l56 lab=vdd_sw}
T {second stage, strong
pull-up of supply_bad} 3420 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -650 0 0 {name=Psi model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 3680 -680 3680 -700 {}
C {lab_pin.sym} 3680 -700 0 1 {name=l57 lab=vdd_sw}
N 3680 -620 3680 -600 {}
C {lab_pin.sym} 3680 -600 0 1 {name=l58 lab=supply_ok}
N 3640 -650 3620 -650 {}
C {lab_pin.sym} 3620 -650 0 0 {name=l59 lab=supply_bad}
N 3680 -650 3700 -650 {}
C {lab_pin.sym} 3700 -650 0 1 {name=l60 lab=vdd_sw}
T {supply_ok} 3720 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2760 250 0 0 {name=Nst1 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 2780 220 2780 200 {}
C {lab_pin.sym} 2780 200 0 1 {name=l61 lab=stail}
N 2780 280 2780 300 {}
C {lab_pin.sym} 2780 300 0 1 {name=l62 lab=vss}
N 2740 250 2720 250 {}
C {lab_pin.sym} 2720 250 0 0 {name=l63 lab=nbias}
N 2780 250 2800 250 {}
C {lab_pin.sym} 2800 250 0 1 {name=l64 lab=vss}
T {eight units, 180 nA (tt):
trips 0.15 us after tap
crosses VREF} 2820 210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3060 250 0 0 {name=Nst2 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 3080 220 3080 200 {}
C {lab_pin.sym} 3080 200 0 1 {name=l65 lab=stail}
N 3080 280 3080 300 {}
C {lab_pin.sym} 3080 300 0 1 {name=l66 lab=vss}
N 3040 250 3020 250 {}
C {lab_pin.sym} 3020 250 0 0 {name=l67 lab=nbias}
N 3080 250 3100 250 {}
C {lab_pin.sym} 3100 250 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 250 0 0 {name=Nst3 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 3380 220 3380 200 {}
C {lab_pin.sym} 3380 200 0 1 {name=l69 lab=stail}
N 3380 280 3380 300 {}
C {lab_pin.sym} 3380 300 0 1 {name=l70 lab=vss}
N 3340 250 3320 250 {}
C {lab_pin.sym} 3320 250 0 0 {name=l71 lab=nbias}
N 3380 250 3400 250 {}
C {lab_pin.sym} 3400 250 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3660 250 0 0 {name=Nst4 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 3680 220 3680 200 {}
C {lab_pin.sym} 3680 200 0 1 {name=l73 lab=stail}
N 3680 280 3680 300 {}
C {lab_pin.sym} 3680 300 0 1 {name=l74 lab=vss}
N 3640 250 3620 250 {}
C {lab_pin.sym} 3620 250 0 0 {name=l75 lab=nbias}
N 3680 250 3700 250 {}
C {lab_pin.sym} 3700 250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 410 0 0 {name=Nst5 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 2780 380 2780 360 {}
C {lab_pin.sym} 2780 360 0 1 {name=l77 lab=stail}
N 2780 440 2780 460 {}
C {lab_pin.sym} 2780 460 0 1 {name=l78 lab=vss}
N 2740 410 2720 410 {}
C {lab_pin.sym} 2720 410 0 0 {name=l79 lab=nbias}
N 2780 410 2800 410 {}
C {lab_pin.sym} 2800 410 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 410 0 0 {name=Nst6 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 3080 380 3080 360 {}
C {lab_pin.sym} 3080 360 0 1 {name=l81 lab=stail}
N 3080 440 3080 460 {}
C {lab_pin.sym} 3080 460 0 1 {name=l82 lab=vss}
N 3040 410 3020 410 {}
C {lab_pin.sym} 3020 410 0 0 {name=l83 lab=nbias}
N 3080 410 3100 410 {}
C {lab_pin.sym} 3100 410 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 410 0 0 {name=Nst7 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 3380 380 3380 360 {}
C {lab_pin.sym} 3380 360 0 1 {name=l85 lab=stail}
N 3380 440 3380 460 {}
C {lab_pin.sym} 3380 460 0 1 {name=l86 lab=vss}
N 3340 410 3320 410 {}
C {lab_pin.sym} 3320 410 0 0 {name=l87 lab=nbias}
N 3380 410 3400 410 {}
C {lab_pin.sym} 3400 410 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3660 410 0 0 {name=Nst8 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 3680 380 3680 360 {}
C {lab_pin.sym} 3680 360 0 1 {name=l89 lab=stail}
N 3680 440 3680 460 {}
C {lab_pin.sym} 3680 460 0 1 {name=l90 lab=vss}
N 3640 410 3620 410 {}
C {lab_pin.sym} 3620 410 0 0 {name=l91 lab=nbias}
N 3680 410 3700 410 {}
C {lab_pin.sym} 3700 410 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 570 0 0 {name=Nsa model=nfet_01v8 spiceprefix=X L=2 W=2 nf=1 mult=1 m=1}
N 2780 540 2780 520 {}
C {lab_pin.sym} 2780 520 0 1 {name=l93 lab=sxa}
N 2780 600 2780 620 {}
C {lab_pin.sym} 2780 620 0 1 {name=l94 lab=stail}
N 2740 570 2720 570 {}
C {lab_pin.sym} 2720 570 0 0 {name=l95 lab=tap}
N 2780 570 2800 570 {}
C {lab_pin.sym} 2800 570 0 1 {name=l96 lab=vss}
T {matched pair, weak inversion,
sigma(offset) about 2.5 mV} 2820 530 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3060 570 0 0 {name=Nsb model=nfet_01v8 spiceprefix=X L=2 W=2 nf=1 mult=1 m=1}
N 3080 540 3080 520 {}
C {lab_pin.sym} 3080 520 0 1 {name=l97 lab=sxb}
N 3080 600 3080 620 {}
C {lab_pin.sym} 3080 620 0 1 {name=l98 lab=stail}
N 3040 570 3020 570 {}
C {lab_pin.sym} 3020 570 0 0 {name=l99 lab=vref_held}
N 3080 570 3100 570 {}
C {lab_pin.sym} 3100 570 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 570 0 0 {name=Nsh2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 3380 540 3380 520 {}
C {lab_pin.sym} 3380 520 0 1 {name=l101 lab=sxa}
N 3380 600 3380 620 {}
C {lab_pin.sym} 3380 620 0 1 {name=l102 lab=shx}
N 3340 570 3320 570 {}
C {lab_pin.sym} 3320 570 0 0 {name=l103 lab=supply_ok}
N 3380 570 3400 570 {}
C {lab_pin.sym} 3400 570 0 1 {name=l104 lab=vss}
T {hysteresis, 5.8 nA:
about 15 mV at the pair,
19 mV at VDD} 3420 530 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3660 570 0 0 {name=Nsh1 model=nfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 3680 540 3680 520 {}
C {lab_pin.sym} 3680 520 0 1 {name=l105 lab=shx}
N 3680 600 3680 620 {}
C {lab_pin.sym} 3680 620 0 1 {name=l106 lab=shy}
N 3640 570 3620 570 {}
C {lab_pin.sym} 3620 570 0 0 {name=l107 lab=nbias}
N 3680 570 3700 570 {}
C {lab_pin.sym} 3700 570 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 730 0 0 {name=Nsh3 model=nfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 2780 700 2780 680 {}
C {lab_pin.sym} 2780 680 0 1 {name=l109 lab=shy}
N 2780 760 2780 780 {}
C {lab_pin.sym} 2780 780 0 1 {name=l110 lab=vss}
N 2740 730 2720 730 {}
C {lab_pin.sym} 2720 730 0 0 {name=l111 lab=nbias}
N 2780 730 2800 730 {}
C {lab_pin.sym} 2800 730 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 730 0 0 {name=Nso model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 3080 700 3080 680 {}
C {lab_pin.sym} 3080 680 0 1 {name=l113 lab=supply_bad}
N 3080 760 3080 780 {}
C {lab_pin.sym} 3080 780 0 1 {name=l114 lab=vss}
N 3040 730 3020 730 {}
C {lab_pin.sym} 3020 730 0 0 {name=l115 lab=nbias}
N 3080 730 3100 730 {}
C {lab_pin.sym} 3100 730 0 1 {name=l116 lab=vss}
T {pull-down, 22.6 nA} 3120 690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3360 730 0 0 {name=Nsi model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 3380 700 3380 680 {}
C {lab_pin.sym} 3380 680 0 1 {name=l117 lab=supply_ok}
N 3380 760 3380 780 {}
C {lab_pin.sym} 3380 780 0 1 {name=l118 lab=vss}
N 3340 730 3320 730 {}
C {lab_pin.sym} 3320 730 0 0 {name=l119 lab=supply_bad}
N 3380 730 3400 730 {}
C {lab_pin.sym} 3400 730 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 0 0 0 {name=Ch model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1 m=1}
N 2760 -30 2760 -50 {}
C {lab_pin.sym} 2760 -50 0 1 {name=l121 lab=vref_held}
N 2760 30 2760 50 {}
C {lab_pin.sym} 2760 50 0 1 {name=l122 lab=vss}
T {with the 24 MOhm cell, holds
VREF through a fast dip} 2800 -40 0 0 0.15 0.15 {layer=4}
T {BRANCH CURRENT COMPARATOR} 4100 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -650 0 0 {name=Pq1 model=pfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 4180 -680 4180 -700 {}
C {lab_pin.sym} 4180 -700 0 1 {name=l123 lab=vdd_sw}
N 4180 -620 4180 -600 {}
C {lab_pin.sym} 4180 -600 0 1 {name=l124 lab=q1}
N 4140 -650 4120 -650 {}
C {lab_pin.sym} 4120 -650 0 0 {name=l125 lab=bias_amp}
N 4180 -650 4200 -650 {}
C {lab_pin.sym} 4200 -650 0 1 {name=l126 lab=vdd_sw}
T {22.6 nA into the reference PNP} 4220 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4460 -650 0 0 {name=Pq2 model=pfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 4480 -680 4480 -700 {}
C {lab_pin.sym} 4480 -700 0 1 {name=l127 lab=q1}
N 4480 -620 4480 -600 {}
C {lab_pin.sym} 4480 -600 0 1 {name=l128 lab=vpnp}
N 4440 -650 4420 -650 {}
C {lab_pin.sym} 4420 -650 0 0 {name=l129 lab=bias_amp}
N 4480 -650 4500 -650 {}
C {lab_pin.sym} 4500 -650 0 1 {name=l130 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 4760 -650 0 0 {name=Pba model=pfet_01v8 spiceprefix=X L=4 W=0.84 nf=1 mult=1 m=1}
N 4780 -680 4780 -700 {}
C {lab_pin.sym} 4780 -700 0 1 {name=l131 lab=vdd_sw}
N 4780 -620 4780 -600 {}
C {lab_pin.sym} 4780 -600 0 1 {name=l132 lab=bxa}
N 4740 -650 4720 -650 {}
C {lab_pin.sym} 4720 -650 0 0 {name=l133 lab=bxa}
N 4780 -650 4800 -650 {}
C {lab_pin.sym} 4800 -650 0 1 {name=l134 lab=vdd_sw}
T {mirror load} 4820 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 5060 -650 0 0 {name=Pbb model=pfet_01v8 spiceprefix=X L=4 W=0.84 nf=1 mult=1 m=1}
N 5080 -680 5080 -700 {}
C {lab_pin.sym} 5080 -700 0 1 {name=l135 lab=vdd_sw}
N 5080 -620 5080 -600 {}
C {lab_pin.sym} 5080 -600 0 1 {name=l136 lab=bxb}
N 5040 -650 5020 -650 {}
C {lab_pin.sym} 5020 -650 0 0 {name=l137 lab=bxa}
N 5080 -650 5100 -650 {}
C {lab_pin.sym} 5100 -650 0 1 {name=l138 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -490 0 0 {name=Pbo model=pfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
N 4180 -520 4180 -540 {}
C {lab_pin.sym} 4180 -540 0 1 {name=l139 lab=vdd_sw}
N 4180 -460 4180 -440 {}
C {lab_pin.sym} 4180 -440 0 1 {name=l140 lab=branch_ok}
N 4140 -490 4120 -490 {}
C {lab_pin.sym} 4120 -490 0 0 {name=l141 lab=bxb}
N 4180 -490 4200 -490 {}
C {lab_pin.sym} 4200 -490 0 1 {name=l142 lab=vdd_sw}
T {second stage, branch_ok
held low by the sink} 4220 -530 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4160 250 0 0 {name=Nbt model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 4180 220 4180 200 {}
C {lab_pin.sym} 4180 200 0 1 {name=l143 lab=btail}
N 4180 280 4180 300 {}
C {lab_pin.sym} 4180 300 0 1 {name=l144 lab=vss}
N 4140 250 4120 250 {}
C {lab_pin.sym} 4120 250 0 0 {name=l145 lab=nbias}
N 4180 250 4200 250 {}
C {lab_pin.sym} 4200 250 0 1 {name=l146 lab=vss}
T {22 nA tail, speed not needed} 4220 210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4460 250 0 0 {name=Nba model=nfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
N 4480 220 4480 200 {}
C {lab_pin.sym} 4480 200 0 1 {name=l147 lab=bxa}
N 4480 280 4480 300 {}
C {lab_pin.sym} 4480 300 0 1 {name=l148 lab=btail}
N 4440 250 4420 250 {}
C {lab_pin.sym} 4420 250 0 0 {name=l149 lab=vpnp}
N 4480 250 4500 250 {}
C {lab_pin.sym} 4500 250 0 1 {name=l150 lab=vss}
T {pair, vpnp on the diode side,
so branch_ok is low by default} 4520 210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4760 250 0 0 {name=Nbb model=nfet_01v8 spiceprefix=X L=4 W=2 nf=1 mult=1 m=1}
N 4780 220 4780 200 {}
C {lab_pin.sym} 4780 200 0 1 {name=l151 lab=bxb}
N 4780 280 4780 300 {}
C {lab_pin.sym} 4780 300 0 1 {name=l152 lab=btail}
N 4740 250 4720 250 {}
C {lab_pin.sym} 4720 250 0 0 {name=l153 lab=va}
N 4780 250 4800 250 {}
C {lab_pin.sym} 4800 250 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5060 250 0 0 {name=Nbo model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 5080 220 5080 200 {}
C {lab_pin.sym} 5080 200 0 1 {name=l155 lab=branch_ok}
N 5080 280 5080 300 {}
C {lab_pin.sym} 5080 300 0 1 {name=l156 lab=vss}
N 5040 250 5020 250 {}
C {lab_pin.sym} 5020 250 0 0 {name=l157 lab=nbias}
N 5080 250 5100 250 {}
C {lab_pin.sym} 5100 250 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 4160 0 0 0 {name=Q model=pnp_05v5_W0p68L0p68 spiceprefix=X m=1}
N 4180 -30 4180 -50 {}
C {lab_pin.sym} 4180 -50 0 1 {name=l159 lab=vpnp}
N 4180 30 4180 50 {}
C {lab_pin.sym} 4180 50 0 1 {name=l160 lab=vss}
N 4140 0 4120 0 {}
C {lab_pin.sym} 4120 0 0 0 {name=l161 lab=vss}
T {one unit at 1/67 of Q1
current density: 109 mV
below va when the core runs} 4220 -40 0 0 0.15 0.15 {layer=4}
T {CORE GOOD} 5500 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 5560 -650 0 0 {name=Pg1 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 5580 -680 5580 -700 {}
C {lab_pin.sym} 5580 -700 0 1 {name=l162 lab=vdd_sw}
N 5580 -620 5580 -600 {}
C {lab_pin.sym} 5580 -600 0 1 {name=l163 lab=good_bar}
N 5540 -650 5520 -650 {}
C {lab_pin.sym} 5520 -650 0 0 {name=l164 lab=supply_ok}
N 5580 -650 5600 -650 {}
C {lab_pin.sym} 5600 -650 0 1 {name=l165 lab=vdd_sw}
T {NAND: good_bar is high
while any input is low,
also at power-on} 5620 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 5860 -650 0 0 {name=Pg2 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 5880 -680 5880 -700 {}
C {lab_pin.sym} 5880 -700 0 1 {name=l166 lab=vdd_sw}
N 5880 -620 5880 -600 {}
C {lab_pin.sym} 5880 -600 0 1 {name=l167 lab=good_bar}
N 5840 -650 5820 -650 {}
C {lab_pin.sym} 5820 -650 0 0 {name=l168 lab=branch_ok}
N 5880 -650 5900 -650 {}
C {lab_pin.sym} 5900 -650 0 1 {name=l169 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 6160 -650 0 0 {name=Pg3 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 6180 -680 6180 -700 {}
C {lab_pin.sym} 6180 -700 0 1 {name=l170 lab=vdd_sw}
N 6180 -620 6180 -600 {}
C {lab_pin.sym} 6180 -600 0 1 {name=l171 lab=good_bar}
N 6140 -650 6120 -650 {}
C {lab_pin.sym} 6120 -650 0 0 {name=l172 lab=released}
N 6180 -650 6200 -650 {}
C {lab_pin.sym} 6200 -650 0 1 {name=l173 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 6460 -650 0 0 {name=Pgi model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 6480 -680 6480 -700 {}
C {lab_pin.sym} 6480 -700 0 1 {name=l174 lab=vdd_sw}
N 6480 -620 6480 -600 {}
C {lab_pin.sym} 6480 -600 0 1 {name=l175 lab=good}
N 6440 -650 6420 -650 {}
C {lab_pin.sym} 6420 -650 0 0 {name=l176 lab=good_bar}
N 6480 -650 6500 -650 {}
C {lab_pin.sym} 6500 -650 0 1 {name=l177 lab=vdd_sw}
T {good} 6520 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 5560 250 0 0 {name=Ng1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
N 5580 220 5580 200 {}
C {lab_pin.sym} 5580 200 0 1 {name=l178 lab=good_bar}
N 5580 280 5580 300 {}
C {lab_pin.sym} 5580 300 0 1 {name=l179 lab=g1}
N 5540 250 5520 250 {}
C {lab_pin.sym} 5520 250 0 0 {name=l180 lab=supply_ok}
N 5580 250 5600 250 {}
C {lab_pin.sym} 5600 250 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5860 250 0 0 {name=Ng2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
N 5880 220 5880 200 {}
C {lab_pin.sym} 5880 200 0 1 {name=l182 lab=g1}
N 5880 280 5880 300 {}
C {lab_pin.sym} 5880 300 0 1 {name=l183 lab=g2}
N 5840 250 5820 250 {}
C {lab_pin.sym} 5820 250 0 0 {name=l184 lab=branch_ok}
N 5880 250 5900 250 {}
C {lab_pin.sym} 5900 250 0 1 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6160 250 0 0 {name=Ng3 model=nfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
N 6180 220 6180 200 {}
C {lab_pin.sym} 6180 200 0 1 {name=l186 lab=g2}
N 6180 280 6180 300 {}
C {lab_pin.sym} 6180 300 0 1 {name=l187 lab=vss}
N 6140 250 6120 250 {}
C {lab_pin.sym} 6120 250 0 0 {name=l188 lab=released}
N 6180 250 6200 250 {}
C {lab_pin.sym} 6200 250 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6460 250 0 0 {name=Ngi model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 6480 220 6480 200 {}
C {lab_pin.sym} 6480 200 0 1 {name=l190 lab=good}
N 6480 280 6480 300 {}
C {lab_pin.sym} 6480 300 0 1 {name=l191 lab=vss}
N 6440 250 6420 250 {}
C {lab_pin.sym} 6420 250 0 0 {name=l192 lab=good_bar}
N 6480 250 6500 250 {}
C {lab_pin.sym} 6500 250 0 1 {name=l193 lab=vss}
T {TIMER CURRENT} 6900 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 6960 -650 0 0 {name=Ptd model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 6980 -680 6980 -700 {}
C {lab_pin.sym} 6980 -700 0 1 {name=l194 lab=vdd_sw}
N 6980 -620 6980 -600 {}
C {lab_pin.sym} 6980 -600 0 1 {name=l195 lab=tc1}
N 6940 -650 6920 -650 {}
C {lab_pin.sym} 6920 -650 0 0 {name=l196 lab=tc1}
N 6980 -650 7000 -650 {}
C {lab_pin.sym} 7000 -650 0 1 {name=l197 lab=vdd_sw}
T {mirror diode, 1:1 to each timer} 7020 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 6960 250 0 0 {name=Nt1 model=nfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 6980 220 6980 200 {}
C {lab_pin.sym} 6980 200 0 1 {name=l198 lab=tc1}
N 6980 280 6980 300 {}
C {lab_pin.sym} 6980 300 0 1 {name=l199 lab=tc2}
N 6940 250 6920 250 {}
C {lab_pin.sym} 6920 250 0 0 {name=l200 lab=nbias}
N 6980 250 7000 250 {}
C {lab_pin.sym} 7000 250 0 1 {name=l201 lab=vss}
T {timer current, 3.9 nA (tt),
5.2 (slow), 4.0 (fast)} 7020 210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 7260 250 0 0 {name=Nt2 model=nfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 7280 220 7280 200 {}
C {lab_pin.sym} 7280 200 0 1 {name=l202 lab=tc2}
N 7280 280 7280 300 {}
C {lab_pin.sym} 7280 300 0 1 {name=l203 lab=tc3}
N 7240 250 7220 250 {}
C {lab_pin.sym} 7220 250 0 0 {name=l204 lab=nbias}
N 7280 250 7300 250 {}
C {lab_pin.sym} 7300 250 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7560 250 0 0 {name=Nt3 model=nfet_01v8 spiceprefix=X L=20 W=0.5 nf=1 mult=1 m=1}
N 7580 220 7580 200 {}
C {lab_pin.sym} 7580 200 0 1 {name=l206 lab=tc3}
N 7580 280 7580 300 {}
C {lab_pin.sym} 7580 300 0 1 {name=l207 lab=vss}
N 7540 250 7520 250 {}
C {lab_pin.sym} 7520 250 0 0 {name=l208 lab=nbias}
N 7580 250 7600 250 {}
C {lab_pin.sym} 7600 250 0 1 {name=l209 lab=vss}
T {TIMER 1} 8000 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 8060 -650 0 0 {name=Pt1 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 8080 -680 8080 -700 {}
C {lab_pin.sym} 8080 -700 0 1 {name=l210 lab=vdd_sw}
N 8080 -620 8080 -600 {}
C {lab_pin.sym} 8080 -600 0 1 {name=l211 lab=t1}
N 8040 -650 8020 -650 {}
C {lab_pin.sym} 8020 -650 0 0 {name=l212 lab=tc1}
N 8080 -650 8100 -650 {}
C {lab_pin.sym} 8100 -650 0 1 {name=l213 lab=vdd_sw}
T {charges t1} 8120 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 8360 -650 0 0 {name=K1 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 8380 -680 8380 -700 {}
C {lab_pin.sym} 8380 -700 0 1 {name=l214 lab=vdd_sw}
N 8380 -620 8380 -600 {}
C {lab_pin.sym} 8380 -600 0 1 {name=l215 lab=vdd_sw}
N 8340 -650 8320 -650 {}
C {lab_pin.sym} 8320 -650 0 0 {name=l216 lab=t1}
N 8380 -650 8400 -650 {}
C {lab_pin.sym} 8400 -650 0 1 {name=l217 lab=vdd_sw}
T {3.4 pF of PMOS gate,
TG opens 0.4 to 0.8 ms
after good} 8420 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 8660 -650 0 0 {name=S1p1 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 8680 -680 8680 -700 {}
C {lab_pin.sym} 8680 -700 0 1 {name=l218 lab=vdd_sw}
N 8680 -620 8680 -600 {}
C {lab_pin.sym} 8680 -600 0 1 {name=l219 lab=s1u}
N 8640 -650 8620 -650 {}
C {lab_pin.sym} 8620 -650 0 0 {name=l220 lab=t1}
N 8680 -650 8700 -650 {}
C {lab_pin.sym} 8700 -650 0 1 {name=l221 lab=vdd_sw}
T {Schmitt trigger, L = 8 keeps
the crowbar current low
during the slow ramp} 8720 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 8960 -650 0 0 {name=S1p2 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 8980 -680 8980 -700 {}
C {lab_pin.sym} 8980 -700 0 1 {name=l222 lab=s1u}
N 8980 -620 8980 -600 {}
C {lab_pin.sym} 8980 -600 0 1 {name=l223 lab=w1}
N 8940 -650 8920 -650 {}
C {lab_pin.sym} 8920 -650 0 0 {name=l224 lab=t1}
N 8980 -650 9000 -650 {}
C {lab_pin.sym} 9000 -650 0 1 {name=l225 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 8060 -490 0 0 {name=S1pf model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 8080 -520 8080 -540 {}
C {lab_pin.sym} 8080 -540 0 1 {name=l226 lab=s1u}
N 8080 -460 8080 -440 {}
C {lab_pin.sym} 8080 -440 0 1 {name=l227 lab=vss}
N 8040 -490 8020 -490 {}
C {lab_pin.sym} 8020 -490 0 0 {name=l228 lab=w1}
N 8080 -490 8100 -490 {}
C {lab_pin.sym} 8100 -490 0 1 {name=l229 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 8360 -490 0 0 {name=B1p model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 8380 -520 8380 -540 {}
C {lab_pin.sym} 8380 -540 0 1 {name=l230 lab=vdd_sw}
N 8380 -460 8380 -440 {}
C {lab_pin.sym} 8380 -440 0 1 {name=l231 lab=done1}
N 8340 -490 8320 -490 {}
C {lab_pin.sym} 8320 -490 0 0 {name=l232 lab=w1}
N 8380 -490 8400 -490 {}
C {lab_pin.sym} 8400 -490 0 1 {name=l233 lab=vdd_sw}
T {done1} 8420 -530 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 8060 250 0 0 {name=Nc1 model=nfet_01v8 spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
N 8080 220 8080 200 {}
C {lab_pin.sym} 8080 200 0 1 {name=l234 lab=t1}
N 8080 280 8080 300 {}
C {lab_pin.sym} 8080 300 0 1 {name=l235 lab=vss}
N 8040 250 8020 250 {}
C {lab_pin.sym} 8020 250 0 0 {name=l236 lab=good_bar}
N 8080 250 8100 250 {}
C {lab_pin.sym} 8100 250 0 1 {name=l237 lab=vss}
T {clears t1 at once while
not good; L = 2 for leakage} 8120 210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 8360 250 0 0 {name=S1n2 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 8380 220 8380 200 {}
C {lab_pin.sym} 8380 200 0 1 {name=l238 lab=w1}
N 8380 280 8380 300 {}
C {lab_pin.sym} 8380 300 0 1 {name=l239 lab=s1l}
N 8340 250 8320 250 {}
C {lab_pin.sym} 8320 250 0 0 {name=l240 lab=t1}
N 8380 250 8400 250 {}
C {lab_pin.sym} 8400 250 0 1 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8660 250 0 0 {name=S1n1 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 8680 220 8680 200 {}
C {lab_pin.sym} 8680 200 0 1 {name=l242 lab=s1l}
N 8680 280 8680 300 {}
C {lab_pin.sym} 8680 300 0 1 {name=l243 lab=vss}
N 8640 250 8620 250 {}
C {lab_pin.sym} 8620 250 0 0 {name=l244 lab=t1}
N 8680 250 8700 250 {}
C {lab_pin.sym} 8700 250 0 1 {name=l245 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8960 250 0 0 {name=S1nf model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 8980 220 8980 200 {}
C {lab_pin.sym} 8980 200 0 1 {name=l246 lab=vdd_sw}
N 8980 280 8980 300 {}
C {lab_pin.sym} 8980 300 0 1 {name=l247 lab=s1l}
N 8940 250 8920 250 {}
C {lab_pin.sym} 8920 250 0 0 {name=l248 lab=w1}
N 8980 250 9000 250 {}
C {lab_pin.sym} 9000 250 0 1 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8060 410 0 0 {name=B1n model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 8080 380 8080 360 {}
C {lab_pin.sym} 8080 360 0 1 {name=l250 lab=done1}
N 8080 440 8080 460 {}
C {lab_pin.sym} 8080 460 0 1 {name=l251 lab=vss}
N 8040 410 8020 410 {}
C {lab_pin.sym} 8020 410 0 0 {name=l252 lab=w1}
N 8080 410 8100 410 {}
C {lab_pin.sym} 8100 410 0 1 {name=l253 lab=vss}
T {TG RELEASE} 9400 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 9460 -650 0 0 {name=Pa1 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 9480 -680 9480 -700 {}
C {lab_pin.sym} 9480 -700 0 1 {name=l254 lab=vdd_sw}
N 9480 -620 9480 -600 {}
C {lab_pin.sym} 9480 -600 0 1 {name=l255 lab=hold_tg}
N 9440 -650 9420 -650 {}
C {lab_pin.sym} 9420 -650 0 0 {name=l256 lab=good}
N 9480 -650 9500 -650 {}
C {lab_pin.sym} 9500 -650 0 1 {name=l257 lab=vdd_sw}
T {hold_tg = NAND(good, done1)} 9520 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 9760 -650 0 0 {name=Pa2 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 9780 -680 9780 -700 {}
C {lab_pin.sym} 9780 -700 0 1 {name=l258 lab=vdd_sw}
N 9780 -620 9780 -600 {}
C {lab_pin.sym} 9780 -600 0 1 {name=l259 lab=hold_tg}
N 9740 -650 9720 -650 {}
C {lab_pin.sym} 9720 -650 0 0 {name=l260 lab=done1}
N 9780 -650 9800 -650 {}
C {lab_pin.sym} 9800 -650 0 1 {name=l261 lab=vdd_sw}
C {sky130_fd_pr/nfet_01v8.sym} 9460 250 0 0 {name=Na1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 9480 220 9480 200 {}
C {lab_pin.sym} 9480 200 0 1 {name=l262 lab=hold_tg}
N 9480 280 9480 300 {}
C {lab_pin.sym} 9480 300 0 1 {name=l263 lab=na1}
N 9440 250 9420 250 {}
C {lab_pin.sym} 9420 250 0 0 {name=l264 lab=good}
N 9480 250 9500 250 {}
C {lab_pin.sym} 9500 250 0 1 {name=l265 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9760 250 0 0 {name=Na2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 9780 220 9780 200 {}
C {lab_pin.sym} 9780 200 0 1 {name=l266 lab=na1}
N 9780 280 9780 300 {}
C {lab_pin.sym} 9780 300 0 1 {name=l267 lab=vss}
N 9740 250 9720 250 {}
C {lab_pin.sym} 9720 250 0 0 {name=l268 lab=done1}
N 9780 250 9800 250 {}
C {lab_pin.sym} 9800 250 0 1 {name=l269 lab=vss}
T {TIMER 2} 10200 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 10260 -650 0 0 {name=Pt2 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 10280 -680 10280 -700 {}
C {lab_pin.sym} 10280 -700 0 1 {name=l270 lab=vdd_sw}
N 10280 -620 10280 -600 {}
C {lab_pin.sym} 10280 -600 0 1 {name=l271 lab=t2}
N 10240 -650 10220 -650 {}
C {lab_pin.sym} 10220 -650 0 0 {name=l272 lab=tc1}
N 10280 -650 10300 -650 {}
C {lab_pin.sym} 10300 -650 0 1 {name=l273 lab=vdd_sw}
T {charges t2 once the TG is open} 10320 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 10560 -650 0 0 {name=K21 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 10580 -680 10580 -700 {}
C {lab_pin.sym} 10580 -700 0 1 {name=l274 lab=vdd_sw}
N 10580 -620 10580 -600 {}
C {lab_pin.sym} 10580 -600 0 1 {name=l275 lab=vdd_sw}
N 10540 -650 10520 -650 {}
C {lab_pin.sym} 10520 -650 0 0 {name=l276 lab=t2}
N 10580 -650 10600 -650 {}
C {lab_pin.sym} 10600 -650 0 1 {name=l277 lab=vdd_sw}
T {27 pF of PMOS gate in eight
units: Rm opens 2.8 (slow) to
6.2 ms (fast) after the TG} 10620 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 10860 -650 0 0 {name=K22 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 10880 -680 10880 -700 {}
C {lab_pin.sym} 10880 -700 0 1 {name=l278 lab=vdd_sw}
N 10880 -620 10880 -600 {}
C {lab_pin.sym} 10880 -600 0 1 {name=l279 lab=vdd_sw}
N 10840 -650 10820 -650 {}
C {lab_pin.sym} 10820 -650 0 0 {name=l280 lab=t2}
N 10880 -650 10900 -650 {}
C {lab_pin.sym} 10900 -650 0 1 {name=l281 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 11160 -650 0 0 {name=K23 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 11180 -680 11180 -700 {}
C {lab_pin.sym} 11180 -700 0 1 {name=l282 lab=vdd_sw}
N 11180 -620 11180 -600 {}
C {lab_pin.sym} 11180 -600 0 1 {name=l283 lab=vdd_sw}
N 11140 -650 11120 -650 {}
C {lab_pin.sym} 11120 -650 0 0 {name=l284 lab=t2}
N 11180 -650 11200 -650 {}
C {lab_pin.sym} 11200 -650 0 1 {name=l285 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 10260 -490 0 0 {name=K24 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 10280 -520 10280 -540 {}
C {lab_pin.sym} 10280 -540 0 1 {name=l286 lab=vdd_sw}
N 10280 -460 10280 -440 {}
C {lab_pin.sym} 10280 -440 0 1 {name=l287 lab=vdd_sw}
N 10240 -490 10220 -490 {}
C {lab_pin.sym} 10220 -490 0 0 {name=l288 lab=t2}
N 10280 -490 10300 -490 {}
C {lab_pin.sym} 10300 -490 0 1 {name=l289 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 10560 -490 0 0 {name=K25 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 10580 -520 10580 -540 {}
C {lab_pin.sym} 10580 -540 0 1 {name=l290 lab=vdd_sw}
N 10580 -460 10580 -440 {}
C {lab_pin.sym} 10580 -440 0 1 {name=l291 lab=vdd_sw}
N 10540 -490 10520 -490 {}
C {lab_pin.sym} 10520 -490 0 0 {name=l292 lab=t2}
N 10580 -490 10600 -490 {}
C {lab_pin.sym} 10600 -490 0 1 {name=l293 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 10860 -490 0 0 {name=K26 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 10880 -520 10880 -540 {}
C {lab_pin.sym} 10880 -540 0 1 {name=l294 lab=vdd_sw}
N 10880 -460 10880 -440 {}
C {lab_pin.sym} 10880 -440 0 1 {name=l295 lab=vdd_sw}
N 10840 -490 10820 -490 {}
C {lab_pin.sym} 10820 -490 0 0 {name=l296 lab=t2}
N 10880 -490 10900 -490 {}
C {lab_pin.sym} 10900 -490 0 1 {name=l297 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 11160 -490 0 0 {name=K27 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 11180 -520 11180 -540 {}
C {lab_pin.sym} 11180 -540 0 1 {name=l298 lab=vdd_sw}
N 11180 -460 11180 -440 {}
C {lab_pin.sym} 11180 -440 0 1 {name=l299 lab=vdd_sw}
N 11140 -490 11120 -490 {}
C {lab_pin.sym} 11120 -490 0 0 {name=l300 lab=t2}
N 11180 -490 11200 -490 {}
C {lab_pin.sym} 11200 -490 0 1 {name=l301 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 10260 -330 0 0 {name=K28 model=pfet_01v8 spiceprefix=X L=20 W=20 nf=4 mult=1 m=1}
N 10280 -360 10280 -380 {}
C {lab_pin.sym} 10280 -380 0 1 {name=l302 lab=vdd_sw}
N 10280 -300 10280 -280 {}
C {lab_pin.sym} 10280 -280 0 1 {name=l303 lab=vdd_sw}
N 10240 -330 10220 -330 {}
C {lab_pin.sym} 10220 -330 0 0 {name=l304 lab=t2}
N 10280 -330 10300 -330 {}
C {lab_pin.sym} 10300 -330 0 1 {name=l305 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 10560 -330 0 0 {name=S2p1 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 10580 -360 10580 -380 {}
C {lab_pin.sym} 10580 -380 0 1 {name=l306 lab=vdd_sw}
N 10580 -300 10580 -280 {}
C {lab_pin.sym} 10580 -280 0 1 {name=l307 lab=s2u}
N 10540 -330 10520 -330 {}
C {lab_pin.sym} 10520 -330 0 0 {name=l308 lab=t2}
N 10580 -330 10600 -330 {}
C {lab_pin.sym} 10600 -330 0 1 {name=l309 lab=vdd_sw}
T {Schmitt trigger as on t1} 10620 -370 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 10860 -330 0 0 {name=S2p2 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 10880 -360 10880 -380 {}
C {lab_pin.sym} 10880 -380 0 1 {name=l310 lab=s2u}
N 10880 -300 10880 -280 {}
C {lab_pin.sym} 10880 -280 0 1 {name=l311 lab=w2}
N 10840 -330 10820 -330 {}
C {lab_pin.sym} 10820 -330 0 0 {name=l312 lab=t2}
N 10880 -330 10900 -330 {}
C {lab_pin.sym} 10900 -330 0 1 {name=l313 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 11160 -330 0 0 {name=S2pf model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 11180 -360 11180 -380 {}
C {lab_pin.sym} 11180 -380 0 1 {name=l314 lab=s2u}
N 11180 -300 11180 -280 {}
C {lab_pin.sym} 11180 -280 0 1 {name=l315 lab=vss}
N 11140 -330 11120 -330 {}
C {lab_pin.sym} 11120 -330 0 0 {name=l316 lab=w2}
N 11180 -330 11200 -330 {}
C {lab_pin.sym} 11200 -330 0 1 {name=l317 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 10260 -170 0 0 {name=B2p model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 10280 -200 10280 -220 {}
C {lab_pin.sym} 10280 -220 0 1 {name=l318 lab=vdd_sw}
N 10280 -140 10280 -120 {}
C {lab_pin.sym} 10280 -120 0 1 {name=l319 lab=done2}
N 10240 -170 10220 -170 {}
C {lab_pin.sym} 10220 -170 0 0 {name=l320 lab=w2}
N 10280 -170 10300 -170 {}
C {lab_pin.sym} 10300 -170 0 1 {name=l321 lab=vdd_sw}
T {done2} 10320 -210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 10260 250 0 0 {name=Nc2 model=nfet_01v8 spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
N 10280 220 10280 200 {}
C {lab_pin.sym} 10280 200 0 1 {name=l322 lab=t2}
N 10280 280 10280 300 {}
C {lab_pin.sym} 10280 300 0 1 {name=l323 lab=vss}
N 10240 250 10220 250 {}
C {lab_pin.sym} 10220 250 0 0 {name=l324 lab=hold_tg}
N 10280 250 10300 250 {}
C {lab_pin.sym} 10300 250 0 1 {name=l325 lab=vss}
T {clears t2 while hold_tg is high} 10320 210 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 10560 250 0 0 {name=S2n2 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 10580 220 10580 200 {}
C {lab_pin.sym} 10580 200 0 1 {name=l326 lab=w2}
N 10580 280 10580 300 {}
C {lab_pin.sym} 10580 300 0 1 {name=l327 lab=s2l}
N 10540 250 10520 250 {}
C {lab_pin.sym} 10520 250 0 0 {name=l328 lab=t2}
N 10580 250 10600 250 {}
C {lab_pin.sym} 10600 250 0 1 {name=l329 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10860 250 0 0 {name=S2n1 model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 10880 220 10880 200 {}
C {lab_pin.sym} 10880 200 0 1 {name=l330 lab=s2l}
N 10880 280 10880 300 {}
C {lab_pin.sym} 10880 300 0 1 {name=l331 lab=vss}
N 10840 250 10820 250 {}
C {lab_pin.sym} 10820 250 0 0 {name=l332 lab=t2}
N 10880 250 10900 250 {}
C {lab_pin.sym} 10900 250 0 1 {name=l333 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 11160 250 0 0 {name=S2nf model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
N 11180 220 11180 200 {}
C {lab_pin.sym} 11180 200 0 1 {name=l334 lab=vdd_sw}
N 11180 280 11180 300 {}
C {lab_pin.sym} 11180 300 0 1 {name=l335 lab=s2l}
N 11140 250 11120 250 {}
C {lab_pin.sym} 11120 250 0 0 {name=l336 lab=w2}
N 11180 250 11200 250 {}
C {lab_pin.sym} 11200 250 0 1 {name=l337 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10260 410 0 0 {name=B2n model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 10280 380 10280 360 {}
C {lab_pin.sym} 10280 360 0 1 {name=l338 lab=done2}
N 10280 440 10280 460 {}
C {lab_pin.sym} 10280 460 0 1 {name=l339 lab=vss}
N 10240 410 10220 410 {}
C {lab_pin.sym} 10220 410 0 0 {name=l340 lab=w2}
N 10280 410 10300 410 {}
C {lab_pin.sym} 10300 410 0 1 {name=l341 lab=vss}
T {RM RELEASE} 11600 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 11660 -650 0 0 {name=Pm1 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 11680 -680 11680 -700 {}
C {lab_pin.sym} 11680 -700 0 1 {name=l342 lab=vdd_sw}
N 11680 -620 11680 -600 {}
C {lab_pin.sym} 11680 -600 0 1 {name=l343 lab=hold_rm}
N 11640 -650 11620 -650 {}
C {lab_pin.sym} 11620 -650 0 0 {name=l344 lab=good}
N 11680 -650 11700 -650 {}
C {lab_pin.sym} 11700 -650 0 1 {name=l345 lab=vdd_sw}
T {hold_rm = NAND(good, done2)} 11720 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 11960 -650 0 0 {name=Pm2 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 11980 -680 11980 -700 {}
C {lab_pin.sym} 11980 -700 0 1 {name=l346 lab=vdd_sw}
N 11980 -620 11980 -600 {}
C {lab_pin.sym} 11980 -600 0 1 {name=l347 lab=hold_rm}
N 11940 -650 11920 -650 {}
C {lab_pin.sym} 11920 -650 0 0 {name=l348 lab=done2}
N 11980 -650 12000 -650 {}
C {lab_pin.sym} 12000 -650 0 1 {name=l349 lab=vdd_sw}
C {sky130_fd_pr/pfet_01v8.sym} 12260 -650 0 0 {name=Pri model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 12280 -680 12280 -700 {}
C {lab_pin.sym} 12280 -700 0 1 {name=l350 lab=vdd_sw}
N 12280 -620 12280 -600 {}
C {lab_pin.sym} 12280 -600 0 1 {name=l351 lab=ready_int}
N 12240 -650 12220 -650 {}
C {lab_pin.sym} 12220 -650 0 0 {name=l352 lab=hold_rm}
N 12280 -650 12300 -650 {}
C {lab_pin.sym} 12300 -650 0 1 {name=l353 lab=vdd_sw}
T {ready_int, low while hold_rm
is high, also at power-on} 12320 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 11660 250 0 0 {name=Nm1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 11680 220 11680 200 {}
C {lab_pin.sym} 11680 200 0 1 {name=l354 lab=hold_rm}
N 11680 280 11680 300 {}
C {lab_pin.sym} 11680 300 0 1 {name=l355 lab=nm1}
N 11640 250 11620 250 {}
C {lab_pin.sym} 11620 250 0 0 {name=l356 lab=good}
N 11680 250 11700 250 {}
C {lab_pin.sym} 11700 250 0 1 {name=l357 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 11960 250 0 0 {name=Nm2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 11980 220 11980 200 {}
C {lab_pin.sym} 11980 200 0 1 {name=l358 lab=nm1}
N 11980 280 11980 300 {}
C {lab_pin.sym} 11980 300 0 1 {name=l359 lab=vss}
N 11940 250 11920 250 {}
C {lab_pin.sym} 11920 250 0 0 {name=l360 lab=done2}
N 11980 250 12000 250 {}
C {lab_pin.sym} 12000 250 0 1 {name=l361 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 12260 250 0 0 {name=Nri model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 12280 220 12280 200 {}
C {lab_pin.sym} 12280 200 0 1 {name=l362 lab=ready_int}
N 12280 280 12280 300 {}
C {lab_pin.sym} 12280 300 0 1 {name=l363 lab=vss}
N 12240 250 12220 250 {}
C {lab_pin.sym} 12220 250 0 0 {name=l364 lab=hold_rm}
N 12280 250 12300 250 {}
C {lab_pin.sym} 12300 250 0 1 {name=l365 lab=vss}
T {READY ON VDD} 12700 -900 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 12760 -650 0 0 {name=Py1 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 12780 -680 12780 -700 {}
C {lab_pin.sym} 12780 -700 0 1 {name=l366 lab=vdd}
N 12780 -620 12780 -600 {}
C {lab_pin.sym} 12780 -600 0 1 {name=l367 lab=ready_bar}
N 12740 -650 12720 -650 {}
C {lab_pin.sym} 12720 -650 0 0 {name=l368 lab=ready_int}
N 12780 -650 12800 -650 {}
C {lab_pin.sym} 12800 -650 0 1 {name=l369 lab=vdd}
T {NAND3 on VDD: READY needs
EN, ready_int and supply_ok} 12820 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 13060 -650 0 0 {name=Py2 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 13080 -680 13080 -700 {}
C {lab_pin.sym} 13080 -700 0 1 {name=l370 lab=vdd}
N 13080 -620 13080 -600 {}
C {lab_pin.sym} 13080 -600 0 1 {name=l371 lab=ready_bar}
N 13040 -650 13020 -650 {}
C {lab_pin.sym} 13020 -650 0 0 {name=l372 lab=enabled}
N 13080 -650 13100 -650 {}
C {lab_pin.sym} 13100 -650 0 1 {name=l373 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 13360 -650 0 0 {name=Py3 model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 13380 -680 13380 -700 {}
C {lab_pin.sym} 13380 -700 0 1 {name=l374 lab=vdd}
N 13380 -620 13380 -600 {}
C {lab_pin.sym} 13380 -600 0 1 {name=l375 lab=ready_bar}
N 13340 -650 13320 -650 {}
C {lab_pin.sym} 13320 -650 0 0 {name=l376 lab=supply_ok}
N 13380 -650 13400 -650 {}
C {lab_pin.sym} 13400 -650 0 1 {name=l377 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 13660 -650 0 0 {name=Pyo model=pfet_01v8 spiceprefix=X L=0.5 W=0.84 nf=1 mult=1 m=1}
N 13680 -680 13680 -700 {}
C {lab_pin.sym} 13680 -700 0 1 {name=l378 lab=vdd}
N 13680 -620 13680 -600 {}
C {lab_pin.sym} 13680 -600 0 1 {name=l379 lab=ready}
N 13640 -650 13620 -650 {}
C {lab_pin.sym} 13620 -650 0 0 {name=l380 lab=ready_bar}
N 13680 -650 13700 -650 {}
C {lab_pin.sym} 13700 -650 0 1 {name=l381 lab=vdd}
T {READY, 20 fF load} 13720 -690 0 0 0.15 0.15 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 12760 250 0 0 {name=Ny3 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 12780 220 12780 200 {}
C {lab_pin.sym} 12780 200 0 1 {name=l382 lab=ready_bar}
N 12780 280 12780 300 {}
C {lab_pin.sym} 12780 300 0 1 {name=l383 lab=ny3}
N 12740 250 12720 250 {}
C {lab_pin.sym} 12720 250 0 0 {name=l384 lab=supply_ok}
N 12780 250 12800 250 {}
C {lab_pin.sym} 12800 250 0 1 {name=l385 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 13060 250 0 0 {name=Ny1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 13080 220 13080 200 {}
C {lab_pin.sym} 13080 200 0 1 {name=l386 lab=ny3}
N 13080 280 13080 300 {}
C {lab_pin.sym} 13080 300 0 1 {name=l387 lab=ny1}
N 13040 250 13020 250 {}
C {lab_pin.sym} 13020 250 0 0 {name=l388 lab=ready_int}
N 13080 250 13100 250 {}
C {lab_pin.sym} 13100 250 0 1 {name=l389 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 13360 250 0 0 {name=Ny2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 13380 220 13380 200 {}
C {lab_pin.sym} 13380 200 0 1 {name=l390 lab=ny1}
N 13380 280 13380 300 {}
C {lab_pin.sym} 13380 300 0 1 {name=l391 lab=vss}
N 13340 250 13320 250 {}
C {lab_pin.sym} 13320 250 0 0 {name=l392 lab=enabled}
N 13380 250 13400 250 {}
C {lab_pin.sym} 13400 250 0 1 {name=l393 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 13660 250 0 0 {name=Nyo model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
N 13680 220 13680 200 {}
C {lab_pin.sym} 13680 200 0 1 {name=l394 lab=ready}
N 13680 280 13680 300 {}
C {lab_pin.sym} 13680 300 0 1 {name=l395 lab=vss}
N 13640 250 13620 250 {}
C {lab_pin.sym} 13620 250 0 0 {name=l396 lab=ready_bar}
N 13680 250 13700 250 {}
C {lab_pin.sym} 13700 250 0 1 {name=l397 lab=vss}
