* Tupref output loads: a DC load current, then a sampling input that charges a discharged capacitor
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
.param csample=2p fsample=1k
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
iload VOUT 0 dc 0

* SAMPLING INPUT
* A capacitor that is discharged, then joined to VOUT for half of each period through a
* transmission gate: the worst charge an ADC's reference or sampling input draws each cycle.
vsample sample 0 pulse(0 {vdd} {0.5/fsample} 1n 1n {0.5/fsample-2n} {1/fsample})
vsample_bar sample_bar 0 pulse({vdd} 0 {0.5/fsample} 1n 1n {0.5/fsample-2n} {1/fsample})
vclear clear 0 pulse(0 {vdd} 10n 1n 1n {0.5/fsample-40n} {1/fsample})
xsn VOUT sample top 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2
xsp VOUT sample_bar top VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4
xclear top clear 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2
csampled top 0 {csample}
.nodeset v(xdut.vref)=1.2
.option method=gear
.save v(VOUT) v(top)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* DC LOAD
dc iload 0 1n 1n
let unloaded = v(VOUT)[0]
let dc_load = 1e3*(unloaded - v(VOUT)[1])
echo "vout_unloaded_v = $&unloaded"
echo "dc_load_mv_per_na = $&dc_load"
set unloaded = "$&unloaded"

* SAMPLING, SIX FILTER TIME CONSTANTS
tran 1u 100m 0 2u
wrdata sampling.txt v(VOUT) v(top)
meas tran vout_sampled avg v(VOUT) from=90m to=100m
meas tran top_sampled find v(top) at=99.99m
let sampled_error = 1e3*($unloaded - vout_sampled)
let held_error = 1e3*($unloaded - top_sampled)
echo "sampling_error_mv = $&sampled_error"
echo "sampled_value_error_mv = $&held_error"
.endc
.end
