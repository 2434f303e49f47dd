* Tupref error amplifier loop gain, closed and loaded, by double injection at the amplifier output
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
vsupply vsupply 0 {vdd}
rsupply vsupply VDD 1
vmode mode_src 0 {vdig*trim_mode}
rmode mode_src TRIM_MODE 1k
* ENABLED THROUGH 1 KOHM, READY LOADED
ven en_src 0 {vdig}
ren en_src EN 1k
cready READY 0 20f
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY amp_out vref tupref_loop
cload VOUT 0 2p

* PROBE
* The series source returns from the amplifier's output (amp_out) to the net it drives (vref);
* the current source injects into vref. Both stay in the loop for both runs, so the load and the
* loop's own operating point are those of the macro.
vprobe vref amp_out dc 0 ac 0
iprobe 0 vref dc 0 ac 0
.nodeset v(vref)=1.2

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let tail_vsd = v(VDD) - v(xdut.xcore.xamp_tail)
echo "tail_vsd_v = $&tail_vsd"

* VOLTAGE INJECTION
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 100meg
let vreturn = v(amp_out)
let vforward = v(vref)

* CURRENT INJECTION
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let ireturn = i(vprobe)
let iforward = 1 - i(vprobe)
wrdata loop.txt ac1.vreturn ac1.vforward ireturn iforward
.endc
.end
