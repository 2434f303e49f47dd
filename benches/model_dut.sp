* Tupref for the model fit: supply through 1 ohm, trim code and trim mode through 1 kOhm, 2 pF load.
* The amplifier output and VREF are joined as in the macro. The supply ramp and the six trim
* bits are PWL sources that the fit script writes; the current source on VREF carries only the
* filter's AC run.
vsupply_step VDD_source vsupply_ramp 0
rsupply VDD_source VDD 1
vmode mode_src 0 {vdig}
rmode mode_src TRIM_MODE 1k
rtrim0 trim_src0 TRIM[0] 1k
rtrim1 trim_src1 TRIM[1] 1k
rtrim2 trim_src2 TRIM[2] 1k
rtrim3 trim_src3 TRIM[3] 1k
rtrim4 trim_src4 TRIM[4] 1k
rtrim5 trim_src5 TRIM[5] 1k
* ENABLED THROUGH 1 KOHM, READY LOADED
ven en_src 0 {vdig}
ren en_src EN 1k
cready READY 0 20f
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY vref vref tupref_loop
cload VOUT 0 2p
iinject 0 vref dc 0 ac 0
.nodeset v(vref)=1.2

* The temperature each point runs at, read back by the fit
btemperature model_temperature 0 v=temper
rtemperature model_temperature 0 1meg
