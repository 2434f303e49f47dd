* Tupref whole chain: power-up in trim mode, release at 0.5 ms, settle in normal mode
.include $ROOT/design/tupref.sp

* SUPPLY THROUGH 1 OHM
vsupply vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply VDD 1

* TRIM INPUTS, MID CODE, 1 NS EDGES
vtrim5 trim_src5 0 pwl(0 0 1u 0 1.001u {vdig})
vtrim4 trim_src4 0 0
vtrim3 trim_src3 0 0
vtrim2 trim_src2 0 0
vtrim1 trim_src1 0 0
vtrim0 trim_src0 0 0
rtrim5 trim_src5 TRIM[5] 1k
rtrim4 trim_src4 TRIM[4] 1k
rtrim3 trim_src3 TRIM[3] 1k
rtrim2 trim_src2 TRIM[2] 1k
rtrim1 trim_src1 TRIM[1] 1k
rtrim0 trim_src0 TRIM[0] 1k
vmode mode_src 0 pwl(0 0 1u 0 1.001u {vdig} 500u {vdig} 500.001u 0)
rmode mode_src TRIM_MODE 1k

* DEVICE AND LOAD
* ENABLED THROUGH 1 KOHM, READY LOADED
ven en_src 0 {vdig}
ren en_src EN 1k
cready READY 0 20f
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY tupref
cload VOUT 0 2p

* Trapezoidal integration rings from step to step after a logic edge
.option method=gear
.save v(VOUT) i(vsupply) v(xdut.vref)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1u 20m
wrdata chain.txt v(VOUT) v(xdut.vref)
meas tran vref_trim_v avg v(xdut.vref) from=400u to=500u
meas tran vout_trim_v avg v(VOUT) from=400u to=500u
meas tran vout_v avg v(VOUT) from=19m to=20m
meas tran idd_avg avg i(vsupply) from=15m to=20m
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
