v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tupref_amp.sym} 6900 700 0 0 {name=Xamp}
C {sky130_fd_pr/pnp_05v5.sym} 4680 1500 0 1 {name=Q1 model=pnp_05v5_W0p68L0p68 spiceprefix=X m=1}
C {sky130_fd_pr/pnp_05v5.sym} 4940 1500 0 0 {name=Q2[23:0] model=pnp_05v5_W0p68L0p68 spiceprefix=X m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 100 2 0 {name=R1a_1 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 180 2 0 {name=R1a_2 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 260 2 0 {name=R1a_3 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 340 2 0 {name=R1a_4 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 420 2 0 {name=R1a_5 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 500 2 0 {name=R1a_6 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 580 2 0 {name=R1a_7 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 660 2 0 {name=R1a_8 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 740 2 0 {name=R1a_9 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 820 2 0 {name=R1a_10 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 900 2 0 {name=R1a_11 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4660 980 2 0 {name=R1a_12 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 100 2 1 {name=R1b_1 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 180 2 1 {name=R1b_2 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 260 2 1 {name=R1b_3 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 340 2 1 {name=R1b_4 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 420 2 1 {name=R1b_5 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 500 2 1 {name=R1b_6 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 580 2 1 {name=R1b_7 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 660 2 1 {name=R1b_8 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 740 2 1 {name=R1b_9 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 820 2 1 {name=R1b_10 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 900 2 1 {name=R1b_11 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 980 2 1 {name=R1b_12 model=res_high_po spiceprefix=X W=1.41 L=81.95 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 1060 2 1 {name=R2_1 model=res_high_po spiceprefix=X W=1.41 L=61.09 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 1140 2 1 {name=R2_2 model=res_high_po spiceprefix=X W=1.41 L=61.09 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 140 2 0 {name=Rb0a model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4130 140 2 0 {name=Rb0b model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 3960 140 2 0 {name=Rb0c model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 3790 140 2 0 {name=Rb0d model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 220 2 0 {name=Rb1a model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4130 220 2 0 {name=Rb1b model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 300 2 0 {name=Rb2 model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 380 2 0 {name=Rb3a model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 460 2 0 {name=Rb3b model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 540 2 0 {name=Rb4a model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 620 2 0 {name=Rb4b model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 700 2 0 {name=Rb4c model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 780 2 0 {name=Rb4d model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 860 2 0 {name=Rb5a model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 940 2 0 {name=Rb5b model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 1020 2 0 {name=Rb5c model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 1100 2 0 {name=Rb5d model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 1180 2 0 {name=Rb5e model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 1260 2 0 {name=Rb5f model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 1340 2 0 {name=Rb5g model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 1420 2 0 {name=Rb5h model=res_high_po spiceprefix=X W=1.41 L=12.10 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4300 1500 2 0 {name=R0 model=res_high_po spiceprefix=X W=1.41 L=67.7 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7500 100 2 1 {name=Rt model=res_high_po spiceprefix=X W=0.35 L=44 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7500 220 2 1 {name=Rd1_1 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7500 300 2 1 {name=Rd1_2 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7500 380 2 1 {name=Rd1_3 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7500 460 2 1 {name=Rd1_4 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7500 540 2 1 {name=Rd1_5 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7760 180 2 1 {name=Rd2_1 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7760 260 2 1 {name=Rd2_2 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7760 340 2 1 {name=Rd2_3 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7760 420 2 1 {name=Rd2_4 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 7760 500 2 1 {name=Rd2_5 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8020 180 2 1 {name=Rd3_1 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8020 260 2 1 {name=Rd3_2 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8020 340 2 1 {name=Rd3_3 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8020 420 2 1 {name=Rd3_4 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8020 500 2 1 {name=Rd3_5 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8280 180 2 1 {name=Rd4_1 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8280 260 2 1 {name=Rd4_2 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8280 340 2 1 {name=Rd4_3 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8280 420 2 1 {name=Rd4_4 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8280 500 2 1 {name=Rd4_5 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8540 180 2 1 {name=Rd5_1 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8540 260 2 1 {name=Rd5_2 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8540 340 2 1 {name=Rd5_3 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8540 420 2 1 {name=Rd5_4 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8540 500 2 1 {name=Rd5_5 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8800 180 2 1 {name=Rd6_1 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8800 260 2 1 {name=Rd6_2 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8800 340 2 1 {name=Rd6_3 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8800 420 2 1 {name=Rd6_4 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 8800 500 2 1 {name=Rd6_5 model=res_high_po spiceprefix=X W=0.35 L=79.23 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 140 0 0 {name=S0a model=pfet_01v8_lvt spiceprefix=X L=0.35 W=576 nf=64 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 140 0 0 {name=S0b model=pfet_01v8_lvt spiceprefix=X L=0.35 W=576 nf=64 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 220 0 0 {name=S1 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=576 nf=64 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 300 0 0 {name=S2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=288 nf=32 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 420 0 0 {name=S3 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=144 nf=16 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 660 0 0 {name=S4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=72 nf=8 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 1140 0 0 {name=S5 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=36 nf=4 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=Pi0 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Ni0 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=Po0 model=pfet_01v8 spiceprefix=X L=0.5 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 460 150 0 0 {name=No0 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 0 0 0 {name=Pi1 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 780 150 0 0 {name=Ni1 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=Po1 model=pfet_01v8 spiceprefix=X L=0.5 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 940 150 0 0 {name=No1 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 0 0 0 {name=Pi2 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1260 150 0 0 {name=Ni2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=Po2 model=pfet_01v8 spiceprefix=X L=0.5 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1420 150 0 0 {name=No2 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 0 0 0 {name=Pi3 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1740 150 0 0 {name=Ni3 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=Po3 model=pfet_01v8 spiceprefix=X L=0.5 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=No3 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 0 0 0 {name=Pi4 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2220 150 0 0 {name=Ni4 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=Po4 model=pfet_01v8 spiceprefix=X L=0.5 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2380 150 0 0 {name=No4 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 0 0 0 {name=Pi5 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2700 150 0 0 {name=Ni5 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42 nf=1 mult=1 m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2860 0 0 0 {name=Po5 model=pfet_01v8 spiceprefix=X L=0.5 W=2 nf=1 mult=1 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2860 150 0 0 {name=No5 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1 m=1}
N 320 -30 320 -200 {}
N 320 0 340 0 {}
N 340 0 340 -30 {}
N 340 -30 320 -30 {}
N 320 180 320 1720 {}
N 320 150 340 150 {}
N 340 150 340 180 {}
N 340 180 320 180 {}
N 320 30 320 120 {}
N 280 0 280 150 {}
N 480 -30 480 -200 {}
N 480 0 500 0 {}
N 500 0 500 -30 {}
N 500 -30 480 -30 {}
N 480 180 480 1720 {}
N 480 150 500 150 {}
N 500 150 500 180 {}
N 500 180 480 180 {}
N 480 30 480 120 {}
N 440 0 440 150 {}
N 240 75 280 75 {}
C {iopin.sym} 40 -200 0 1 {name=p118 lab=vdd}
C {iopin.sym} 40 1720 0 1 {name=p119 lab=vss}
C {iopin.sym} 3200 100 0 1 {name=p55 lab=vref}
C {iopin.sym} 7100 700 0 0 {name=p85 lab=amp_out}
C {iopin.sym} 4600 1250 0 1 {name=p68 lab=va}
C {iopin.sym} 4940 1020 0 0 {name=p89 lab=vb}
C {iopin.sym} 7020 860 0 0 {name=p86 lab=bias_amp}
C {iopin.sym} 7620 140 0 0 {name=p88 lab=vtap}
C {iopin.sym} 2640 75 0 1 {name=p16 lab=trim[5]}
C {iopin.sym} 2160 75 0 1 {name=p13 lab=trim[4]}
C {iopin.sym} 1680 75 0 1 {name=p10 lab=trim[3]}
C {iopin.sym} 1200 75 0 1 {name=p7 lab=trim[2]}
C {iopin.sym} 720 75 0 1 {name=p4 lab=trim[1]}
C {iopin.sym} 240 75 0 1 {name=p1 lab=trim[0]}
N 320 75 440 75 {}
C {lab_wire.sym} 380 75 0 0 {name=l2 lab=inverse0}
N 480 75 540 75 {}
C {lab_pin.sym} 540 75 0 1 {name=l3 lab=gate0}
N 800 -30 800 -200 {}
N 800 0 820 0 {}
N 820 0 820 -30 {}
N 820 -30 800 -30 {}
N 800 180 800 1720 {}
N 800 150 820 150 {}
N 820 150 820 180 {}
N 820 180 800 180 {}
N 800 30 800 120 {}
N 760 0 760 150 {}
N 960 -30 960 -200 {}
N 960 0 980 0 {}
N 980 0 980 -30 {}
N 980 -30 960 -30 {}
N 960 180 960 1720 {}
N 960 150 980 150 {}
N 980 150 980 180 {}
N 980 180 960 180 {}
N 960 30 960 120 {}
N 920 0 920 150 {}
N 720 75 760 75 {}
N 800 75 920 75 {}
C {lab_wire.sym} 860 75 0 0 {name=l5 lab=inverse1}
N 960 75 1020 75 {}
C {lab_pin.sym} 1020 75 0 1 {name=l6 lab=gate1}
N 1280 -30 1280 -200 {}
N 1280 0 1300 0 {}
N 1300 0 1300 -30 {}
N 1300 -30 1280 -30 {}
N 1280 180 1280 1720 {}
N 1280 150 1300 150 {}
N 1300 150 1300 180 {}
N 1300 180 1280 180 {}
N 1280 30 1280 120 {}
N 1240 0 1240 150 {}
N 1440 -30 1440 -200 {}
N 1440 0 1460 0 {}
N 1460 0 1460 -30 {}
N 1460 -30 1440 -30 {}
N 1440 180 1440 1720 {}
N 1440 150 1460 150 {}
N 1460 150 1460 180 {}
N 1460 180 1440 180 {}
N 1440 30 1440 120 {}
N 1400 0 1400 150 {}
N 1200 75 1240 75 {}
N 1280 75 1400 75 {}
C {lab_wire.sym} 1340 75 0 0 {name=l8 lab=inverse2}
N 1440 75 1500 75 {}
C {lab_pin.sym} 1500 75 0 1 {name=l9 lab=gate2}
N 1760 -30 1760 -200 {}
N 1760 0 1780 0 {}
N 1780 0 1780 -30 {}
N 1780 -30 1760 -30 {}
N 1760 180 1760 1720 {}
N 1760 150 1780 150 {}
N 1780 150 1780 180 {}
N 1780 180 1760 180 {}
N 1760 30 1760 120 {}
N 1720 0 1720 150 {}
N 1920 -30 1920 -200 {}
N 1920 0 1940 0 {}
N 1940 0 1940 -30 {}
N 1940 -30 1920 -30 {}
N 1920 180 1920 1720 {}
N 1920 150 1940 150 {}
N 1940 150 1940 180 {}
N 1940 180 1920 180 {}
N 1920 30 1920 120 {}
N 1880 0 1880 150 {}
N 1680 75 1720 75 {}
N 1760 75 1880 75 {}
C {lab_wire.sym} 1820 75 0 0 {name=l11 lab=inverse3}
N 1920 75 1980 75 {}
C {lab_pin.sym} 1980 75 0 1 {name=l12 lab=gate3}
N 2240 -30 2240 -200 {}
N 2240 0 2260 0 {}
N 2260 0 2260 -30 {}
N 2260 -30 2240 -30 {}
N 2240 180 2240 1720 {}
N 2240 150 2260 150 {}
N 2260 150 2260 180 {}
N 2260 180 2240 180 {}
N 2240 30 2240 120 {}
N 2200 0 2200 150 {}
N 2400 -30 2400 -200 {}
N 2400 0 2420 0 {}
N 2420 0 2420 -30 {}
N 2420 -30 2400 -30 {}
N 2400 180 2400 1720 {}
N 2400 150 2420 150 {}
N 2420 150 2420 180 {}
N 2420 180 2400 180 {}
N 2400 30 2400 120 {}
N 2360 0 2360 150 {}
N 2160 75 2200 75 {}
N 2240 75 2360 75 {}
C {lab_wire.sym} 2300 75 0 0 {name=l14 lab=inverse4}
N 2400 75 2460 75 {}
C {lab_pin.sym} 2460 75 0 1 {name=l15 lab=gate4}
N 2720 -30 2720 -200 {}
N 2720 0 2740 0 {}
N 2740 0 2740 -30 {}
N 2740 -30 2720 -30 {}
N 2720 180 2720 1720 {}
N 2720 150 2740 150 {}
N 2740 150 2740 180 {}
N 2740 180 2720 180 {}
N 2720 30 2720 120 {}
N 2680 0 2680 150 {}
N 2880 -30 2880 -200 {}
N 2880 0 2900 0 {}
N 2900 0 2900 -30 {}
N 2900 -30 2880 -30 {}
N 2880 180 2880 1720 {}
N 2880 150 2900 150 {}
N 2900 150 2900 180 {}
N 2900 180 2880 180 {}
N 2880 30 2880 120 {}
N 2840 0 2840 150 {}
N 2640 75 2680 75 {}
N 2720 75 2840 75 {}
C {lab_wire.sym} 2780 75 0 0 {name=l17 lab=inverse5}
N 2880 75 2940 75 {}
C {lab_pin.sym} 2940 75 0 1 {name=l18 lab=gate5}
T {Pi0 to Pi5: weak
pull-up} 120 -120 0 0 0.18 0.18 {layer=4}
T {Ni0 to Ni5: input
inverter} 120 220 0 0 0.18 0.18 {layer=4}
T {Po0: drives 4 pF of gate, long
for low leakage when hot; Po1
to Po5: output inverter} 380 -150 0 0 0.18 0.18 {layer=4}
T {No0 to No5: output
inverter} 500 220 0 0 0.18 0.18 {layer=4}
N 4300 100 4300 110 {}
N 4300 170 4300 180 {}
N 4320 140 4370 140 {}
N 4300 180 4300 190 {}
N 4300 250 4300 260 {}
N 4320 220 4370 220 {}
N 4300 260 4300 270 {}
N 4300 330 4300 340 {}
N 4320 300 4370 300 {}
N 4300 340 4300 350 {}
N 4300 410 4300 420 {}
N 4320 380 4370 380 {}
N 4300 420 4300 430 {}
N 4300 490 4300 500 {}
N 4320 460 4370 460 {}
N 4300 500 4300 510 {}
N 4300 570 4300 580 {}
N 4320 540 4370 540 {}
N 4300 580 4300 590 {}
N 4300 650 4300 660 {}
N 4320 620 4370 620 {}
N 4300 660 4300 670 {}
N 4300 730 4300 740 {}
N 4320 700 4370 700 {}
N 4300 740 4300 750 {}
N 4300 810 4300 820 {}
N 4320 780 4370 780 {}
N 4300 820 4300 830 {}
N 4300 890 4300 900 {}
N 4320 860 4370 860 {}
N 4300 900 4300 910 {}
N 4300 970 4300 980 {}
N 4320 940 4370 940 {}
N 4300 980 4300 990 {}
N 4300 1050 4300 1060 {}
N 4320 1020 4370 1020 {}
N 4300 1060 4300 1070 {}
N 4300 1130 4300 1140 {}
N 4320 1100 4370 1100 {}
N 4300 1140 4300 1150 {}
N 4300 1210 4300 1220 {}
N 4320 1180 4370 1180 {}
N 4300 1220 4300 1230 {}
N 4300 1290 4300 1300 {}
N 4320 1260 4370 1260 {}
N 4300 1300 4300 1310 {}
N 4300 1370 4300 1380 {}
N 4320 1340 4370 1340 {}
N 4300 1380 4300 1390 {}
N 4300 1450 4300 1460 {}
N 4320 1420 4370 1420 {}
N 4300 1460 4300 1470 {}
N 4300 1530 4300 1540 {}
N 4320 1500 4370 1500 {}
N 4370 140 4370 1500 {}
C {lab_pin.sym} 4370 1500 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 4300 180 0 1 {name=l20 lab=tap1}
C {lab_pin.sym} 4300 260 0 1 {name=l21 lab=tap2}
C {lab_pin.sym} 4300 340 0 1 {name=l22 lab=tap3}
C {lab_pin.sym} 4300 420 0 1 {name=l23 lab=tap3a}
C {lab_pin.sym} 4300 500 0 1 {name=l24 lab=tap4}
C {lab_pin.sym} 4300 580 0 1 {name=l25 lab=tap4a}
C {lab_pin.sym} 4300 660 0 1 {name=l26 lab=tap4b}
C {lab_pin.sym} 4300 740 0 1 {name=l27 lab=tap4c}
C {lab_pin.sym} 4300 820 0 1 {name=l28 lab=tap5}
C {lab_pin.sym} 4300 900 0 1 {name=l29 lab=tap5a}
C {lab_pin.sym} 4300 980 0 1 {name=l30 lab=tap5b}
C {lab_pin.sym} 4300 1060 0 1 {name=l31 lab=tap5c}
C {lab_pin.sym} 4300 1140 0 1 {name=l32 lab=tap5d}
C {lab_pin.sym} 4300 1220 0 1 {name=l33 lab=tap5e}
C {lab_pin.sym} 4300 1300 0 1 {name=l34 lab=tap5f}
C {lab_pin.sym} 4300 1380 0 1 {name=l35 lab=tap5g}
C {lab_pin.sym} 4300 1460 0 1 {name=l36 lab=tap6}
N 4130 100 4130 110 {}
N 4130 170 4130 180 {}
N 4150 140 4170 140 {}
C {lab_pin.sym} 4170 140 0 1 {name=l37 lab=vss}
N 3960 100 3960 110 {}
N 3960 170 3960 180 {}
N 3980 140 4000 140 {}
C {lab_pin.sym} 4000 140 0 1 {name=l38 lab=vss}
N 3790 100 3790 110 {}
N 3790 170 3790 180 {}
N 3810 140 3830 140 {}
C {lab_pin.sym} 3830 140 0 1 {name=l39 lab=vss}
N 4130 180 4130 190 {}
N 4130 250 4130 260 {}
N 4150 220 4170 220 {}
C {lab_pin.sym} 4170 220 0 1 {name=l40 lab=vss}
N 3600 100 3600 110 {}
N 3600 170 3600 180 {}
N 3600 140 3640 140 {}
C {lab_pin.sym} 3640 140 0 1 {name=l41 lab=vdd}
N 3600 180 3600 190 {}
N 3600 250 3600 260 {}
N 3600 220 3640 220 {}
C {lab_pin.sym} 3640 220 0 1 {name=l42 lab=vdd}
N 3560 220 3540 220 {}
C {lab_pin.sym} 3540 220 0 0 {name=l43 lab=gate1}
N 3600 260 3600 270 {}
N 3600 330 3600 340 {}
N 3600 300 3640 300 {}
C {lab_pin.sym} 3640 300 0 1 {name=l44 lab=vdd}
N 3560 300 3540 300 {}
C {lab_pin.sym} 3540 300 0 0 {name=l45 lab=gate2}
N 3600 340 3600 390 {}
N 3600 450 3600 500 {}
N 3600 420 3640 420 {}
C {lab_pin.sym} 3640 420 0 1 {name=l46 lab=vdd}
N 3560 420 3540 420 {}
C {lab_pin.sym} 3540 420 0 0 {name=l47 lab=gate3}
N 3600 500 3600 630 {}
N 3600 690 3600 820 {}
N 3600 660 3640 660 {}
C {lab_pin.sym} 3640 660 0 1 {name=l48 lab=vdd}
N 3560 660 3540 660 {}
C {lab_pin.sym} 3540 660 0 0 {name=l49 lab=gate4}
N 3600 820 3600 1110 {}
N 3600 1170 3600 1460 {}
N 3600 1140 3640 1140 {}
C {lab_pin.sym} 3640 1140 0 1 {name=l50 lab=vdd}
N 3560 1140 3540 1140 {}
C {lab_pin.sym} 3540 1140 0 0 {name=l51 lab=gate5}
N 3340 100 3340 110 {}
N 3340 170 3340 180 {}
N 3300 140 3280 140 {}
C {lab_pin.sym} 3280 140 0 0 {name=l52 lab=gate0}
N 3560 140 3540 140 {}
C {lab_pin.sym} 3540 140 0 0 {name=l53 lab=gate0}
N 3340 140 3380 140 {}
C {lab_pin.sym} 3380 140 0 1 {name=l54 lab=vdd}
N 3200 100 4300 100 {}
N 3340 180 4300 180 {}
N 3600 260 4300 260 {}
N 3600 340 4300 340 {}
N 3600 500 4300 500 {}
N 3600 820 4300 820 {}
N 3600 1460 4300 1460 {}
T {S0a, S0b: two halves,
about 8 ohm on; the model
bins stop at 1000 um} 3180 200 0 0 0.18 0.18 {layer=4}
T {S1: half of bit 0; S2 to
S5: binary scaled} 3180 290 0 0 0.18 0.18 {layer=4}
T {Rb0a to Rb0d: bit 0, four units in
parallel, 767 ohm; Rb1a, Rb1b: bit 1,
two units in parallel} 3740 290 0 0 0.18 0.18 {layer=4}
T {Rb2: bit 2, one unit; Rb3a, Rb3b: bit 3,
two units in series; Rb4a to Rb4d: bit
4, four units in series; Rb5a to Rb5h:
bit 5, eight units in series} 3740 360 0 0 0.18 0.18 {layer=4}
T {R0: fixed part, centres VREF
near 1.22 V at mid code} 4000 1560 0 0 0.18 0.18 {layer=4}
N 4300 1540 4300 1580 {}
N 4300 1580 4500 1580 {}
N 4500 1580 4500 60 {}
N 4500 60 4860 60 {}
C {lab_wire.sym} 4560 60 0 0 {name=l56 lab=vtop}
N 4660 60 4660 70 {}
N 4860 60 4860 70 {}
N 4680 100 4760 100 {}
N 4660 130 4660 150 {}
C {lab_pin.sym} 4660 140 0 1 {name=l57 lab=r1a_1}
N 4680 180 4760 180 {}
N 4660 210 4660 230 {}
C {lab_pin.sym} 4660 220 0 1 {name=l58 lab=r1a_2}
N 4680 260 4760 260 {}
N 4660 290 4660 310 {}
C {lab_pin.sym} 4660 300 0 1 {name=l59 lab=r1a_3}
N 4680 340 4760 340 {}
N 4660 370 4660 390 {}
C {lab_pin.sym} 4660 380 0 1 {name=l60 lab=r1a_4}
N 4680 420 4760 420 {}
N 4660 450 4660 470 {}
C {lab_pin.sym} 4660 460 0 1 {name=l61 lab=r1a_5}
N 4680 500 4760 500 {}
N 4660 530 4660 550 {}
C {lab_pin.sym} 4660 540 0 1 {name=l62 lab=r1a_6}
N 4680 580 4760 580 {}
N 4660 610 4660 630 {}
C {lab_pin.sym} 4660 620 0 1 {name=l63 lab=r1a_7}
N 4680 660 4760 660 {}
N 4660 690 4660 710 {}
C {lab_pin.sym} 4660 700 0 1 {name=l64 lab=r1a_8}
N 4680 740 4760 740 {}
N 4660 770 4660 790 {}
C {lab_pin.sym} 4660 780 0 1 {name=l65 lab=r1a_9}
N 4680 820 4760 820 {}
N 4660 850 4660 870 {}
C {lab_pin.sym} 4660 860 0 1 {name=l66 lab=r1a_10}
N 4680 900 4760 900 {}
N 4660 930 4660 950 {}
C {lab_pin.sym} 4660 940 0 1 {name=l67 lab=r1a_11}
N 4680 980 4760 980 {}
N 4660 1010 4660 1470 {}
N 4660 1250 4600 1250 {}
N 4840 100 4760 100 {}
N 4860 130 4860 150 {}
C {lab_pin.sym} 4860 140 0 0 {name=l69 lab=r1b_1}
N 4840 180 4760 180 {}
N 4860 210 4860 230 {}
C {lab_pin.sym} 4860 220 0 0 {name=l70 lab=r1b_2}
N 4840 260 4760 260 {}
N 4860 290 4860 310 {}
C {lab_pin.sym} 4860 300 0 0 {name=l71 lab=r1b_3}
N 4840 340 4760 340 {}
N 4860 370 4860 390 {}
C {lab_pin.sym} 4860 380 0 0 {name=l72 lab=r1b_4}
N 4840 420 4760 420 {}
N 4860 450 4860 470 {}
C {lab_pin.sym} 4860 460 0 0 {name=l73 lab=r1b_5}
N 4840 500 4760 500 {}
N 4860 530 4860 550 {}
C {lab_pin.sym} 4860 540 0 0 {name=l74 lab=r1b_6}
N 4840 580 4760 580 {}
N 4860 610 4860 630 {}
C {lab_pin.sym} 4860 620 0 0 {name=l75 lab=r1b_7}
N 4840 660 4760 660 {}
N 4860 690 4860 710 {}
C {lab_pin.sym} 4860 700 0 0 {name=l76 lab=r1b_8}
N 4840 740 4760 740 {}
N 4860 770 4860 790 {}
C {lab_pin.sym} 4860 780 0 0 {name=l77 lab=r1b_9}
N 4840 820 4760 820 {}
N 4860 850 4860 870 {}
C {lab_pin.sym} 4860 860 0 0 {name=l78 lab=r1b_10}
N 4840 900 4760 900 {}
N 4860 930 4860 950 {}
C {lab_pin.sym} 4860 940 0 0 {name=l79 lab=r1b_11}
N 4840 980 4760 980 {}
N 4860 1010 4860 1030 {}
C {lab_pin.sym} 4860 1020 0 0 {name=l80 lab=vb}
N 4860 1020 4940 1020 {}
N 4860 1020 4860 1030 {}
N 4840 1060 4760 1060 {}
N 4860 1090 4860 1110 {}
C {lab_pin.sym} 4860 1100 0 0 {name=l81 lab=r2_1}
N 4840 1140 4760 1140 {}
N 4760 100 4760 1720 {}
C {lab_wire.sym} 4900 1420 0 0 {name=l82 lab=emitter24}
T {R1a_1: R1 230k, first of
twelve strips; R1a_2 to
R1a_12: strips of R1a} 4470 -140 0 0 0.18 0.18 {layer=4}
T {R1b_1: R1 230k, matched to R1a and
interleaved with it in the layout;
R1b_2 to R1b_12: strips of R1b} 4970 -140 0 0 0.18 0.18 {layer=4}
T {R2_1: R2 57.1k, 1.52 uA from
86.8 mV of delta VEB at 27 C, first
of four strips; R2_2 to R2_4:
strips of R2} 4970 1050 0 0 0.18 0.18 {layer=4}
N 4660 1530 4660 1720 {}
T {unit, centre
of the 5x5
block} 4670 1310 0 0 0.18 0.18 {layer=4}
N 6880 620 6880 -200 {}
N 6880 780 6880 1720 {}
N 6820 680 6760 680 {}
C {lab_pin.sym} 6760 680 0 0 {name=l83 lab=va}
N 6820 720 6760 720 {}
C {lab_pin.sym} 6760 720 0 0 {name=l84 lab=vb}
N 6980 700 7100 700 {}
N 6920 780 6920 860 {}
N 6920 860 7020 860 {}
T {two-stage Miller amplifier} 6840 540 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 7500 60 0 0 {name=l87 lab=vref}
N 7500 60 7500 70 {}
N 7480 100 7460 100 {}
N 7500 130 7500 150 {}
N 7500 140 7620 140 {}
N 7500 150 7500 190 {}
N 7480 220 7460 220 {}
N 7500 250 7500 270 {}
C {lab_pin.sym} 7500 260 0 1 {name=l89 lab=div1_1}
N 7480 300 7460 300 {}
N 7500 330 7500 350 {}
C {lab_pin.sym} 7500 340 0 1 {name=l90 lab=div1_2}
N 7480 380 7460 380 {}
N 7500 410 7500 430 {}
C {lab_pin.sym} 7500 420 0 1 {name=l91 lab=div1_3}
N 7480 460 7460 460 {}
N 7500 490 7500 510 {}
C {lab_pin.sym} 7500 500 0 1 {name=l92 lab=div1_4}
N 7480 540 7460 540 {}
N 7460 100 7460 1720 {}
N 7500 570 7500 600 {}
C {lab_pin.sym} 7500 600 0 1 {name=l93 lab=div1}
N 7500 600 7500 620 {}
N 7500 620 7630 620 {}
N 7630 620 7630 120 {}
N 7630 120 7760 120 {}
N 7760 120 7760 150 {}
N 7740 180 7720 180 {}
N 7760 210 7760 230 {}
C {lab_pin.sym} 7760 220 0 1 {name=l94 lab=div2_1}
N 7740 260 7720 260 {}
N 7760 290 7760 310 {}
C {lab_pin.sym} 7760 300 0 1 {name=l95 lab=div2_2}
N 7740 340 7720 340 {}
N 7760 370 7760 390 {}
C {lab_pin.sym} 7760 380 0 1 {name=l96 lab=div2_3}
N 7740 420 7720 420 {}
N 7760 450 7760 470 {}
C {lab_pin.sym} 7760 460 0 1 {name=l97 lab=div2_4}
N 7740 500 7720 500 {}
N 7720 180 7720 1720 {}
N 7760 530 7760 600 {}
C {lab_pin.sym} 7760 600 0 1 {name=l98 lab=div2}
N 7760 600 7760 620 {}
N 7760 620 7890 620 {}
N 7890 620 7890 120 {}
N 7890 120 8020 120 {}
N 8020 120 8020 150 {}
N 8000 180 7980 180 {}
N 8020 210 8020 230 {}
C {lab_pin.sym} 8020 220 0 1 {name=l99 lab=div3_1}
N 8000 260 7980 260 {}
N 8020 290 8020 310 {}
C {lab_pin.sym} 8020 300 0 1 {name=l100 lab=div3_2}
N 8000 340 7980 340 {}
N 8020 370 8020 390 {}
C {lab_pin.sym} 8020 380 0 1 {name=l101 lab=div3_3}
N 8000 420 7980 420 {}
N 8020 450 8020 470 {}
C {lab_pin.sym} 8020 460 0 1 {name=l102 lab=div3_4}
N 8000 500 7980 500 {}
N 7980 180 7980 1720 {}
N 8020 530 8020 600 {}
C {lab_pin.sym} 8020 600 0 1 {name=l103 lab=div3}
N 8020 600 8020 620 {}
N 8020 620 8150 620 {}
N 8150 620 8150 120 {}
N 8150 120 8280 120 {}
N 8280 120 8280 150 {}
N 8260 180 8240 180 {}
N 8280 210 8280 230 {}
C {lab_pin.sym} 8280 220 0 1 {name=l104 lab=div4_1}
N 8260 260 8240 260 {}
N 8280 290 8280 310 {}
C {lab_pin.sym} 8280 300 0 1 {name=l105 lab=div4_2}
N 8260 340 8240 340 {}
N 8280 370 8280 390 {}
C {lab_pin.sym} 8280 380 0 1 {name=l106 lab=div4_3}
N 8260 420 8240 420 {}
N 8280 450 8280 470 {}
C {lab_pin.sym} 8280 460 0 1 {name=l107 lab=div4_4}
N 8260 500 8240 500 {}
N 8240 180 8240 1720 {}
N 8280 530 8280 600 {}
C {lab_pin.sym} 8280 600 0 1 {name=l108 lab=div4}
N 8280 600 8280 620 {}
N 8280 620 8410 620 {}
N 8410 620 8410 120 {}
N 8410 120 8540 120 {}
N 8540 120 8540 150 {}
N 8520 180 8500 180 {}
N 8540 210 8540 230 {}
C {lab_pin.sym} 8540 220 0 1 {name=l109 lab=div5_1}
N 8520 260 8500 260 {}
N 8540 290 8540 310 {}
C {lab_pin.sym} 8540 300 0 1 {name=l110 lab=div5_2}
N 8520 340 8500 340 {}
N 8540 370 8540 390 {}
C {lab_pin.sym} 8540 380 0 1 {name=l111 lab=div5_3}
N 8520 420 8500 420 {}
N 8540 450 8540 470 {}
C {lab_pin.sym} 8540 460 0 1 {name=l112 lab=div5_4}
N 8520 500 8500 500 {}
N 8500 180 8500 1720 {}
N 8540 530 8540 600 {}
C {lab_pin.sym} 8540 600 0 1 {name=l113 lab=div5}
N 8540 600 8540 620 {}
N 8540 620 8670 620 {}
N 8670 620 8670 120 {}
N 8670 120 8800 120 {}
N 8800 120 8800 150 {}
N 8780 180 8760 180 {}
N 8800 210 8800 230 {}
C {lab_pin.sym} 8800 220 0 1 {name=l114 lab=div6_1}
N 8780 260 8760 260 {}
N 8800 290 8800 310 {}
C {lab_pin.sym} 8800 300 0 1 {name=l115 lab=div6_2}
N 8780 340 8760 340 {}
N 8800 370 8800 390 {}
C {lab_pin.sym} 8800 380 0 1 {name=l116 lab=div6_3}
N 8780 420 8760 420 {}
N 8800 450 8800 470 {}
C {lab_pin.sym} 8800 460 0 1 {name=l117 lab=div6_4}
N 8780 500 8760 500 {}
N 8760 180 8760 1720 {}
N 8800 530 8800 1720 {}
T {top, about 39k} 7530 40 0 0 0.18 0.18 {layer=4}
T {Rd1_1: bottom, about 2.2 MOhm and 0.5 uA
in thirty strips; Rd2_1 to Rd6_5:
strips, five to a leg} 7530 700 0 0 0.18 0.18 {layer=4}
N 40 -200 9050 -200 {}
C {sky130_fd_pr/res_high_po.sym} 4860 1220 2 1 {name=R2_3 model=res_high_po spiceprefix=X W=1.41 L=61.09 mult=1 m=1}
C {sky130_fd_pr/res_high_po.sym} 4860 1300 2 1 {name=R2_4 model=res_high_po spiceprefix=X W=1.41 L=61.09 mult=1 m=1}
N 4860 1170 4860 1190 {}
C {lab_pin.sym} 4860 1180 0 0 {name=l200 lab=r2_2}
N 4840 1220 4760 1220 {}
N 4860 1250 4860 1270 {}
C {lab_pin.sym} 4860 1260 0 0 {name=l201 lab=r2_3}
N 4840 1300 4760 1300 {}
N 4860 1330 4860 1420 {}
N 4860 1420 4960 1420 {}
N 4960 1420 4960 1470 {}
N 4960 1530 4960 1720 {}
N 4920 1500 4920 1590 {}
C {lab_pin.sym} 4920 1550 0 1 {name=l202 lab=base24}
C {sky130_fd_pr/res_high_po.sym} 4920 1620 2 0 {name=Rbase24 model=res_high_po spiceprefix=X W=1.41 L=81.45 mult=1 m=1}
N 4920 1650 4920 1720 {}
N 4940 1620 4940 1720 {}
N 4700 1500 4700 1590 {}
C {lab_pin.sym} 4700 1550 0 1 {name=l203 lab=base1}
C {sky130_fd_pr/res_high_po.sym} 4700 1620 2 1 {name=Rbase1 model=res_high_po spiceprefix=X W=1.41 L=81.45 mult=1 m=1}
N 4700 1650 4700 1720 {}
N 4680 1620 4680 1720 {}
T {Q2: twenty-four units round Q1,
one vector instance; 1:24 puts the
core's gain near 5.4 (8.2 at 1:8), so
the amplifier's offset and the PNP
mismatch count less} 5000 1440 0 0 0.18 0.18 {layer=4}
T {Rbase1, Rbase24: one 81.45 um strip
(19.0k) in each base. IB*Rbase cancels
the VT*ln(1+1/beta) term of VEB when
Rbase is near NF*VT/IE*(beta+1)/beta,
about 19k at 27 C, so beta and its
mismatch drop out of delta VEB} 5000 1580 0 0 0.18 0.18 {layer=4}
N 40 1720 9050 1720 {}
T {TUPREF BANDGAP CORE} 40 -420 0 0 0.4 0.4 {layer=8}
T {TRIM INPUT BUFFERS} 200 -250 0 0 0.3 0.3 {layer=8}
T {SEGMENT SWITCHES} 3300 -250 0 0 0.3 0.3 {layer=8}
T {TRIM STRING R0} 3740 -250 0 0 0.3 0.3 {layer=8}
T {BRANCH RESISTORS} 4510 -250 0 0 0.3 0.3 {layer=8}
T {PNP ARRAY} 5060 -250 0 0 0.3 0.3 {layer=8}
T {ERROR AMPLIFIER} 6700 -250 0 0 0.3 0.3 {layer=8}
T {OUTPUT DIVIDER} 7400 -250 0 0 0.3 0.3 {layer=8}
T {The inputs swing to the logic supply, which can sit 0.36 V
below vdd, so the first inverter's PMOS is a long high-
threshold device to limit its crowbar current.} 200 1760 0 0 0.2 0.2 {}
T {PMOS with the gate at vss: the string sits near
1.2 V, too high for an NMOS. The low-threshold
device changes its on-resistance 2.4 times from
1.0 to 1.35 V at the slow corner, cold, where
pfet_01v8 changes 40 times. Widths give at most 1
% of the segment there at code 0.} 3300 1760 0 0 0.2 0.2 {}
T {Every segment is built from one 3.07k unit,
so the bit weights keep their ratio over
process and temperature. The LSB sits at
VREF, where its switch has the most gate
drive.} 4100 1760 0 0 0.2 0.2 {}
T {Drawn as strips of about 82 um in series;
each strip is a little shorter than its
share of the length, so that the contact
heads of the extra strips keep each resistor
at its value.} 4510 1760 0 0 0.2 0.2 {}
T {Drawn inside the core, so it sits beside the
PNP array and the branch resistors. Its
output and VREF are separate ports, joined
in the macro, so the stability bench can
reach the loop.} 6700 1760 0 0 0.2 0.2 {}
T {The W0p68 PNP's zero-TC output sits near 1.22 V, so the core
runs there and a divider takes 1.200 V for the filter.
Trimmed straight to 1.200 V, the core drifted 58 to 71
ppm/C. The bottom leg is drawn as six legs of five strips,
shortened for their contact heads as above. Rt is 44 um,
which puts the trimmed core at 1.222 V with the 1:24 array,
between 40 um (best at fast) and 55.5 um (best at slow).} 7400 1760 0 0 0.2 0.2 {}
T {The kit's W0p68 PNP has a beta of 6 to 20 over
temperature, and its mismatch scales IS together with
XTI. At 1:8 without base resistors both moved delta VEB
with a temperature shape that a trim at 27 C cannot
follow. 1:24 lowers the core's gain, and Rbase takes
beta out of delta VEB.} 5060 1760 0 0 0.2 0.2 {}
