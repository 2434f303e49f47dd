* Tupref output noise, normal mode, mid code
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
noise v(VOUT) vsupply dec 40 0.1 1meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all > contributions.txt
.endc
.end
