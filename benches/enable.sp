* Tupref enable: from the settled state, EN low for ten_off, then high again, normal mode, mid code
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
.param toff=0.5m ten_off=1m

* SUPPLY THROUGH 1 OHM
vsupply vsupply 0 {vdd}
rsupply vsupply VDD 1

* MODE AND ENABLE, 1 NS EDGES
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
ven en_src 0 pwl(0 {vdig} {toff} {vdig} {toff+1n} 0 {toff+ten_off} 0 {toff+ten_off+1n} {vdig})
ren en_src EN 1k

* DEVICE AND LOADS
* The operating point starts from the running core, as the trim bench does
.nodeset v(xdut.vref)=1.2
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY tupref
cload VOUT 0 2p
cready READY 0 20f

* The run starts from the operating point with EN high, which is the settled state, and goes 80 ms
* past EN's rising edge: READY is due within 10 ms, and VOUT must head back to its settled value over
* the last 30 ms.
* Trapezoidal integration rings from step to step after a logic edge
.option method=gear
.save v(VOUT) v(READY) v(EN) i(vsupply)
.tran 1u {toff+ten_off+80m} 0 50u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata enable.txt v(VOUT) v(READY) v(EN) i(vsupply)
.endc
.end
