Two-stage loop with a known phase margin, probed at its high-impedance output

* Stage 1 gm1 into r1||c1, stage 2 gm2 into r2 at the output, which drives
* cload and the divider rtop/rbottom. With r2p = r2||(rtop+rbottom) and
* beta = rbottom/(rtop+rbottom) the loop gain is
*   T(s) = a0/((1 + s/p1)(1 + s/p2)), a0 = gm1*r1*gm2*r2p*beta,
*   p1 = 1/(r1*c1), p2 = 1/(r2p*cload),
* |T| = 1 at w^2 = u, the positive root of
*   u^2/(p1*p2)^2 + u*(1/p1^2 + 1/p2^2) + 1 - a0^2 = 0,
* and PM = 180 - atan(w/p1) - atan(w/p2) in degrees.

.param gm1=10e-6 r1=10e6 c1=100e-12
.param gm2=100e-6 r2=100e3
.param cload=16e-12 rtop=1e6 rbottom=1e6

* LOOP WITH DOUBLE-INJECTION PROBE
vin in 0 dc 0 ac 0
g1 0 n1 in fb {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 out n1 0 {gm2}
r2 out 0 {r2}
vprobe x out dc 0 ac 0
iprobe 0 x dc 0 ac 0
cload x 0 {cload}
rtop x fb {rtop}
rbottom fb 0 {rbottom}

* SAME LOOP BROKEN WITH L AND C
g1b 0 n1b in fbb {gm1}
r1b n1b 0 {r1}
c1b n1b 0 {c1}
g2b 0 outb n1b 0 {gm2}
r2b outb 0 {r2}
lbreak outb xb 1e9
cbreak drive xb 1
vdrive drive 0 dc 0 ac 1
cloadb xb 0 {cload}
rtopb xb fbb {rtop}
rbottomb fbb 0 {rbottom}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* voltage injection
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 50 1 100meg
let vreturn = v(out)
let vforward = v(x)
wrdata known_loop_break.txt v(outb) v(xb)

* current injection, 1 A into x
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1 100meg
let ireturn = i(vprobe)
let iforward = 1 - i(vprobe)

wrdata known_loop.txt ac1.vreturn ac1.vforward ireturn iforward
.endc

.end
