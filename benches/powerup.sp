* Tupref power-up in normal mode: supply ramp of tramp, TRIM_MODE low throughout, mid code
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
vsupply vsupply 0 pwl(0 0 {tramp} {vdd})
rsupply vsupply VDD 1
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE tupref
cload VOUT 0 2p
.option method=gear
.save v(VOUT)
.tran 1u {tramp+20m} 0 5u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata powerup.txt v(VOUT)
.endc
.end
