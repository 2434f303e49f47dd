* Tupref drift: production trim at 27 C, then the filtered output from -40 to 105 C
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_dut.sp
.include $ROOT/benches/trim_search.cir
* Newton limits of 500: with the supervisor's comparators and triggers, ngspice's own limits
* send some sweep points to the transient fallback, which leaves VREF a few mV off or collapsed.
.option itl1=500 itl2=500
.control
set wr_vecnames
set wr_singlescale
alterparam mode=0
alterparam code = $kept_code
reset
dc temp -40 105 5
wrdata drift.txt v(VOUT)
echo "kept_code = $kept_code"
.endc
.end
