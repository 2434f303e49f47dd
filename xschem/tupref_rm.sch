v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RM, 24 MOHM} 80 -200 0 0 0.4 0.4 {layer=8}
T {Sixteen res_xhigh_po strips in series, bodies on sub.} 80 -150 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_xhigh_po.sym} 200 0 2 1 {name=R1 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 200 100 2 1 {name=R2 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 200 200 2 1 {name=R3 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 200 300 2 1 {name=R4 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 200 400 2 1 {name=R5 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 200 500 2 1 {name=R6 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 200 600 2 1 {name=R7 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 200 700 2 1 {name=R8 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 700 0 1 {name=R9 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 600 0 1 {name=R10 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 500 0 1 {name=R11 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 400 0 1 {name=R12 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 300 0 1 {name=R13 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 200 0 1 {name=R14 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 100 0 1 {name=R15 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
C {sky130_fd_pr/res_xhigh_po.sym} 520 0 0 1 {name=R16 model=res_xhigh_po spiceprefix=X W=0.35 L=204 mult=1 m=1}
N 180 0 160 0 {}
T {R1: 1.5 MOhm strip, 16 in series for 24 MOhm} 230 -75 0 0 0.2 0.2 {layer=4}
N 180 100 160 100 {}
N 200 30 200 70 {}
N 180 200 160 200 {}
N 200 130 200 170 {}
N 180 300 160 300 {}
N 200 230 200 270 {}
N 180 400 160 400 {}
N 200 330 200 370 {}
N 180 500 160 500 {}
N 200 430 200 470 {}
N 180 600 160 600 {}
N 200 530 200 570 {}
N 180 700 160 700 {}
N 200 630 200 670 {}
N 540 700 560 700 {}
N 200 730 520 730 {}
N 540 600 560 600 {}
N 520 670 520 630 {}
N 540 500 560 500 {}
N 520 570 520 530 {}
N 540 400 560 400 {}
N 520 470 520 430 {}
N 540 300 560 300 {}
N 520 370 520 330 {}
N 540 200 560 200 {}
N 520 270 520 230 {}
N 540 100 560 100 {}
N 520 170 520 130 {}
N 540 0 560 0 {}
N 520 70 520 30 {}
C {lab_pin.sym} 200 50 0 1 {name=l1 lab=strip1}
C {lab_pin.sym} 200 150 0 1 {name=l2 lab=strip2}
C {lab_pin.sym} 200 250 0 1 {name=l3 lab=strip3}
C {lab_pin.sym} 200 350 0 1 {name=l4 lab=strip4}
C {lab_pin.sym} 200 450 0 1 {name=l5 lab=strip5}
C {lab_pin.sym} 200 550 0 1 {name=l6 lab=strip6}
C {lab_pin.sym} 200 650 0 1 {name=l7 lab=strip7}
C {lab_pin.sym} 520 650 0 0 {name=l8 lab=strip9}
C {lab_pin.sym} 520 550 0 0 {name=l9 lab=strip10}
C {lab_pin.sym} 520 450 0 0 {name=l10 lab=strip11}
C {lab_pin.sym} 520 350 0 0 {name=l11 lab=strip12}
C {lab_pin.sym} 520 250 0 0 {name=l12 lab=strip13}
C {lab_pin.sym} 520 150 0 0 {name=l13 lab=strip14}
C {lab_pin.sym} 520 50 0 0 {name=l14 lab=strip15}
C {lab_wire.sym} 360 730 0 0 {name=l15 lab=strip8}
T {R2 to R16: same strip} 290 750 0 0 0.2 0.2 {layer=4}
N 160 0 160 840 {}
N 560 0 560 840 {}
N 80 840 560 840 {}
C {iopin.sym} 80 -50 0 1 {name=p17 lab=a}
C {iopin.sym} 720 -50 0 0 {name=p18 lab=b}
C {iopin.sym} 80 840 0 1 {name=p16 lab=sub}
N 80 -50 200 -50 {}
N 200 -50 200 -30 {}
N 520 -30 520 -50 {}
N 520 -50 720 -50 {}
