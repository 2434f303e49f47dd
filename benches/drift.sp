* Tupref drift: production trim at 27 C, then the filtered output from -40 to 105 C
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_dut.sp
.include $ROOT/benches/trim_search.cir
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
