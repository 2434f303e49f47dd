* Tupref supply rejection at the filtered output, normal mode
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
vsupply vsupply 0 dc {vdd} ac 1
rsupply vsupply VDD 1
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE tupref
cload VOUT 0 2p
.nodeset v(xdut.xloop.vref)=1.2
.ac dec 20 1 1meg
.meas ac vout_db find vdb(VOUT) at=1k
.control
set num_threads=1
run
let psrr = -vout_db
echo "psrr_db = $&psrr"
.endc
.end
