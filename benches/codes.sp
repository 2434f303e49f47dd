* Tupref trim codes: core VREF at each of the 64 codes
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_dut.sp
.include $ROOT/benches/codes.cir
