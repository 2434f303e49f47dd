.subckt tupref_rm a b sub
XR1 a strip1 sub sky130_fd_pr__res_xhigh_po W=0.35 L=204 mult=1 m=1
R2 strip1 b 1meg
.ends
