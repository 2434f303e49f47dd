* Tupref drawn core: VREF at each of the 64 codes, in the whole macro
* Only the core is a cell of this configuration, so the other cells come in as their netlists.
.include $ROOT/build/xschem/tupref_startup.spice
.include $ROOT/build/xschem/tupref_bias.spice
.include $ROOT/build/xschem/tupref_filter.spice
.include $ROOT/build/xschem/tupref_supervisor.spice
.include $ROOT/build/sim/tupref_rm.sp
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_dut.sp
.include $ROOT/benches/codes.cir
