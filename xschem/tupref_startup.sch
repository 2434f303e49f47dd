v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TUPREF START-UP} 40 -420 0 0 0.4 0.4 {layer=8}
N 40 -240 2440 -240 {}
C {iopin.sym} 40 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 300 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 -40 0 1 {name=p4 lab=vref}
C {iopin.sym} 1660 -40 0 0 {name=p11 lab=va}
C {iopin.sym} 2380 -40 0 0 {name=p14 lab=bias}
N 40 300 2440 300 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -120 0 0 {name=pulls model=pfet_01v8 spiceprefix=X L=15 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1880 40 0 0 {name=senses model=nfet_01v8 spiceprefix=X L=4 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -120 0 0 {name=pull model=pfet_01v8 spiceprefix=X L=15 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 40 0 0 {name=sense model=nfet_01v8_lvt spiceprefix=X L=1 W=4 nf=1 mult=1 m=1}
C {sky130_fd_pr/pnp_05v5.sym} 240 180 0 0 {name=diode model=pnp_05v5_W0p68L0p68 spiceprefix=X m=1}
C {sky130_fd_pr/pfet_01v8.sym} 560 -120 0 0 {name=invp model=pfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 560 40 0 0 {name=invn model=nfet_01v8 spiceprefix=X L=1 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 880 -120 0 0 {name=tiltnp model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 880 40 0 0 {name=tiltnn model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=tiltpp model=pfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=tiltpn model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2240 40 0 0 {name=kick model=nfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -120 0 0 {name=tilt model=pfet_01v8 spiceprefix=X L=16 W=0.42 nf=1 mult=1 m=1}
N 260 -90 260 10 {}
N 220 -120 200 -120 {}
N 200 -120 200 40 {}
N 200 40 220 40 {}
N 260 -150 260 -240 {}
N 260 -120 280 -120 {}
N 280 -120 280 -150 {}
N 280 -150 260 -150 {}
N 260 40 280 40 {}
N 280 40 280 100 {}
C {lab_pin.sym} 280 100 0 1 {name=l3 lab=vss}
N 40 -40 200 -40 {}
N 260 70 260 150 {}
N 260 210 260 300 {}
N 220 180 220 300 {}
C {lab_wire.sym} 400 120 0 0 {name=l5 lab=emitter}
T {as the start sense} 360 -150 0 0 0.18 0.18 {layer=4}
T {low threshold, so the diode sets
most of the release level} 360 20 0 0 0.18 0.18 {layer=4}
T {tracks the core's VEB} 360 160 0 0 0.18 0.18 {layer=4}
C {lab_wire.sym} 320 -40 0 0 {name=l6 lab=sense}
N 580 -90 580 10 {}
N 540 -120 520 -120 {}
N 520 -120 520 40 {}
N 520 40 540 40 {}
N 580 -150 580 -240 {}
N 580 -120 600 -120 {}
N 600 -120 600 -150 {}
N 600 -150 580 -150 {}
N 580 40 600 40 {}
N 600 40 600 100 {}
C {lab_pin.sym} 600 100 0 1 {name=l7 lab=vss}
N 260 -40 520 -40 {}
N 580 70 580 120 {}
N 580 120 260 120 {}
T {pulls drive up once released} 680 -150 0 0 0.18 0.18 {layer=4}
T {holds drive low while VREF is
low} 680 20 0 0 0.18 0.18 {layer=4}
N 900 -90 900 10 {}
N 860 -120 840 -120 {}
N 840 -120 840 40 {}
N 840 40 860 40 {}
N 900 -150 900 -240 {}
N 900 -120 920 -120 {}
N 920 -120 920 -150 {}
N 920 -150 900 -150 {}
N 900 70 900 300 {}
N 900 40 920 40 {}
N 920 40 920 70 {}
N 920 70 900 70 {}
N 580 -40 840 -40 {}
C {lab_wire.sym} 760 -40 0 0 {name=l8 lab=drive}
T {strong, wins for any drive below
about 0.9 V} 1000 -150 0 0 0.18 0.18 {layer=4}
T {weak, wins only with drive at
vdd} 1000 20 0 0 0.18 0.18 {layer=4}
N 1220 -90 1220 10 {}
N 1180 -120 1160 -120 {}
N 1160 -120 1160 40 {}
N 1160 40 1180 40 {}
N 1220 -150 1220 -240 {}
N 1220 -120 1240 -120 {}
N 1240 -120 1240 -150 {}
N 1240 -150 1220 -150 {}
N 1220 70 1220 300 {}
N 1220 40 1240 40 {}
N 1240 40 1240 70 {}
N 1240 70 1220 70 {}
N 900 -40 1160 -40 {}
C {lab_wire.sym} 1080 -40 0 0 {name=l9 lab=tiltn}
T {plain inverter} 1320 -150 0 0 0.18 0.18 {layer=4}
T {plain inverter} 1320 20 0 0 0.18 0.18 {layer=4}
N 1540 -150 1540 -240 {}
N 1540 -120 1560 -120 {}
N 1560 -120 1560 -150 {}
N 1560 -150 1540 -150 {}
N 1220 -40 1440 -40 {}
N 1440 -40 1440 -120 {}
N 1440 -120 1500 -120 {}
C {lab_wire.sym} 1380 -40 0 0 {name=l10 lab=released}
N 1540 -90 1540 -40 {}
N 1540 -40 1660 -40 {}
T {tens of nA into va, a few mV
across R1a} 1640 -150 0 0 0.18 0.18 {layer=4}
N 1900 -90 1900 10 {}
N 1860 -120 1840 -120 {}
N 1840 -120 1840 40 {}
N 1840 40 1860 40 {}
N 1900 -150 1900 -240 {}
N 1900 -120 1920 -120 {}
N 1920 -120 1920 -150 {}
N 1920 -150 1900 -150 {}
N 1900 70 1900 300 {}
N 1900 40 1920 40 {}
N 1920 40 1920 70 {}
N 1920 70 1900 70 {}
N 1840 -40 1800 -40 {}
C {lab_pin.sym} 1800 -40 0 0 {name=l12 lab=vref}
T {gate on VREF, so the pull-up
fades to nA once released; L=20
W=0.42 fails the ss model check} 2000 -170 0 0 0.18 0.18 {layer=4}
T {weak, so it overpowers the pull-
up only 0.1 V above threshold} 2000 20 0 0 0.18 0.18 {layer=4}
N 2260 70 2260 300 {}
N 2260 40 2280 40 {}
N 2280 40 2280 70 {}
N 2280 70 2260 70 {}
N 1900 -40 2160 -40 {}
N 2160 -40 2160 40 {}
N 2160 40 2220 40 {}
C {lab_wire.sym} 2100 -40 0 0 {name=l13 lab=start}
N 2260 10 2260 -40 {}
N 2260 -40 2380 -40 {}
T {about 1 uA from the bias diode} 2360 20 0 0 0.18 0.18 {layer=4}
T {CORE SENSE} 160 -290 0 0 0.3 0.3 {layer=8}
T {INVERTER ON THE DIODE} 480 -290 0 0 0.3 0.3 {layer=8}
T {LOGIC LEVELS} 800 -290 0 0 0.3 0.3 {layer=8}
T {TILT} 1440 -290 0 0 0.3 0.3 {layer=8}
T {START SENSE} 1800 -290 0 0 0.3 0.3 {layer=8}
T {KICK} 2160 -290 0 0 0.3 0.3 {layer=8}
T {The sense NMOS sits on a PNP diode, so it
releases at about 0.9 V at every corner: above
the core's own turn-on (VEB is 0.86 V at -40 C)
and below the lowest trimmed VREF (1.10 V).} 160 340 0 0 0.2 0.2 {}
T {Its NMOS source is the diode's emitter,
where the released sense node also sits, so
it turns fully off once VREF is up.} 480 340 0 0 0.2 0.2 {}
T {While the core is off, drive sits only at the
emitter, 0.4 to 0.7 V, too high to turn a PMOS
fully on at the slow corner; a skewed inverter and
a plain one restore full levels.} 800 340 0 0 0.2 0.2 {}
T {The kick pulls the amplifier's bias line until the bias
from VREF runs. The tilt then holds va a few mV above vb
until the core conducts: with the core off, va equals vb
and the amplifier's own offset could hold VREF low. A
strong kick held up to the core sense, straight into
VREF or into the bias, set up a limit cycle of a few us
against the amplifier at typical and fast.} 1440 340 0 0 0.2 0.2 {}
T {Releases once VREF passes about 0.6 V (0.55 to 0.66 V
over the corners), some 0.1 V above the level where the
bias from VREF sustains the amplifier, so the amplifier
leaves the kick with enough current to slew.} 1800 460 0 0 0.2 0.2 {}
C {iopin.sym} 1380 -200 0 0 {name=p15 lab=released}
T {released: high once the start-up has let go of
va, at full levels, for the supervisor's core good} 1400 -260 0 0 0.18 0.18 {layer=4}
