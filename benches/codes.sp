* Tupref trim codes: core VREF at each of the 64 codes
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_dut.sp
.include $ROOT/benches/codes.cir
* Newton limits of 500: with the supervisor in the macro, ngspice's own limits leave the first
* operating point unconverged at the slow corner.
.option itl1=500 itl2=500
