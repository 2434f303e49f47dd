* Tupref line regulation: VOUT and VREF against a static supply, normal mode, mid code
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
vsupply vsupply 0 {vdd}
rsupply vsupply VDD 1
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
* ENABLED THROUGH 1 KOHM, READY LOADED
ven en_src 0 {vdig}
ren en_src EN 1k
cready READY 0 20f
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY tupref
cload VOUT 0 2p
.nodeset v(xdut.vref)=1.2
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vsupply 1.62 1.98 0.01
wrdata line.txt v(VOUT) v(xdut.vref)
meas dc vout_low find v(VOUT) at=1.62
meas dc vout_high find v(VOUT) at=1.98
let line = 1e6*(vout_high - vout_low)/0.36
echo "line_uv_per_v = $&line"
.endc
.end
