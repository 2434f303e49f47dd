* Tupref filter: AC current into VREF, VOUT over VREF, normal mode; delta is VOUT less the filter input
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
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY vref vref tupref_loop
cload VOUT 0 2p
iinject 0 vref dc 0 ac 1
.nodeset v(vref)=1.2
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let delta = 1e3*(v(VOUT) - v(xdut.vtap))
echo "delta_mv = $&delta"
ac dec 40 0.1 100k
let ratio = v(VOUT)/v(vref)
wrdata filter.txt ratio
.endc
.end
