* Tupref under trim: supply through 1 ohm, trim code and trim mode through 1 kOhm, 2 pF load.
.include $ROOT/benches/trim_inputs.sp
.param mode=1
vsupply vsupply 0 {vdd}
rsupply vsupply VDD 1
vmode mode_src 0 {vdig*mode}
rmode mode_src TRIM_MODE 1k
* ENABLED THROUGH 1 KOHM, READY LOADED
ven en_src 0 {vdig}
ren en_src EN 1k
cready READY 0 20f
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY tupref
cload VOUT 0 2p
.nodeset v(xdut.vref)=1.2
* The temperature each operating point runs at, read back by the trim procedure
btemp trim_temp 0 v=temper
rtemp trim_temp 0 1meg
