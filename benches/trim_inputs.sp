* Trim code inputs for the benches: code sets the six bits, each driven at the vdig level through 1 kOhm.
* The bits are read from the node code, so a dc sweep of vcode steps through the codes.
.param code=32
vcode code 0 {code}
btrim0 trim_src0 0 v={vdig}*(floor(v(code)+0.5)-2*floor(floor(v(code)+0.5)/2))
btrim1 trim_src1 0 v={vdig}*(floor(floor(v(code)+0.5)/2)-2*floor(floor(v(code)+0.5)/4))
btrim2 trim_src2 0 v={vdig}*(floor(floor(v(code)+0.5)/4)-2*floor(floor(v(code)+0.5)/8))
btrim3 trim_src3 0 v={vdig}*(floor(floor(v(code)+0.5)/8)-2*floor(floor(v(code)+0.5)/16))
btrim4 trim_src4 0 v={vdig}*(floor(floor(v(code)+0.5)/16)-2*floor(floor(v(code)+0.5)/32))
btrim5 trim_src5 0 v={vdig}*(floor(floor(v(code)+0.5)/32)-2*floor(floor(v(code)+0.5)/64))
rtrim0 trim_src0 TRIM[0] 1k
rtrim1 trim_src1 TRIM[1] 1k
rtrim2 trim_src2 TRIM[2] 1k
rtrim3 trim_src3 TRIM[3] 1k
rtrim4 trim_src4 TRIM[4] 1k
rtrim5 trim_src5 TRIM[5] 1k
