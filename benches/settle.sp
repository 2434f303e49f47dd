* Tupref core settling after a supply ramp of tramp
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
vsupply vsupply 0 pwl(0 0 {tramp} {vdd})
rsupply vsupply VDD 1
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
* ENABLED THROUGH 1 KOHM, READY LOADED
ven en_src 0 {vdig}
ren en_src EN 1k
cready READY 0 20f
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY tupref
cload VOUT 0 2p
* Trapezoidal integration rings from step to step after a logic edge
.option method=gear
.save v(xdut.vref) v(VDD)
.tran 0.1u {tramp+400u} 0 1u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata settle.txt v(xdut.vref)
* Supply at which VREF last enters 1 % of its final value: the start-up's margin on a slow ramp,
* where settle_us is zero.
let vref_final = v(xdut.vref)[length(v(xdut.vref)) - 1]
let entry = 0.99*vref_final
meas tran entry_s when v(xdut.vref)=$&entry cross=last
meas tran settle_vdd_v find v(VDD) at=$&entry_s
.endc
.end
