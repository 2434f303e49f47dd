* Tupref power-up in normal mode: supply ramp of tramp, EN high throughout, mid code
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp

* SUPPLY THROUGH 1 OHM
vsupply vsupply 0 pwl(0 0 {tramp} {vdd})
rsupply vsupply VDD 1

* MODE AND ENABLE
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
ven en_src 0 {vdig}
ren en_src EN 1k

* DEVICE AND LOADS
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY tupref
cload VOUT 0 2p
cready READY 0 20f

* The run goes 80 ms past the ramp, about three of the filter's slowest time constants: READY is
* due within 10 ms, and VOUT must be flat, or one exponential, over the last 30 ms. A 50 us step
* moved the 1 us ramp's ready time by 2 us from a 10 us step's at slow, in 40 % of the time. At
* slow, largest steps of 0.25 to 1 us give ready times up to 18 us later, overshoots up to 2.0 mV
* larger (the 1 ms ramp) and READY's rise up to 0.41 ms earlier than this step
* (doc/runs/powerup-step.txt).
* Trapezoidal integration rings from step to step after a logic edge
.option method=gear
.save v(VOUT) v(READY)
.tran 1u {tramp+80m} 0 50u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata powerup.txt v(VOUT) v(READY)
.endc
.end
