* Tupref supply rejection at the filtered output, normal mode
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
vsupply vsupply 0 dc {vdd} ac 1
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
ac dec 20 1 1meg
let vout_gain_db = vdb(VOUT)
let vref_gain_db = vdb(xdut.vref)
wrdata psrr.txt vout_gain_db vref_gain_db
meas ac vout_db find vdb(VOUT) at=1k
meas ac vref_db find vdb(xdut.vref) at=1k
let psrr = -vout_db
echo "psrr_db = $&psrr"
let core = -vref_db
echo "core_psrr_db = $&core"
.endc
.end
