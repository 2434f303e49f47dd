* Tupref brown-out: from the settled state, the supply dips to dip_v for dip_s, normal mode, mid code
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
.param tdip=0.5m

* SUPPLY THROUGH 1 OHM, 1 US EDGES
vsupply vsupply 0 pwl(0 {vdd} {tdip} {vdd} {tdip+1u} {dip_v} {tdip+1u+dip_s} {dip_v} {tdip+2u+dip_s} {vdd})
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

* The run starts from the operating point with EN high, which is the settled state, and goes 80 ms
* past the supply's return: READY is due within 10 ms, and VOUT must head back to its settled value over
* the last 30 ms.
* Trapezoidal integration rings from step to step after a logic edge
.option method=gear
.save v(VOUT) v(READY) v(vsupply)
.tran 1u {tdip+2u+dip_s+80m} 0 50u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata brownout.txt v(VOUT) v(READY) v(vsupply)
.endc
.end
