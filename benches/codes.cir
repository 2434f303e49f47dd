* Trim codes: core VREF at each of the 64 codes, and the largest step between adjacent codes
* A dc sweep of the code starts each point from the last one; an operating point from reset
* takes about ten times as long on the extracted core.
.control
set num_threads=1
alterparam mode=0
reset
dc vcode 0 63 1
let vref = v(xdut.vref)
let code0 = vref[0]
let code32 = vref[32]
let code63 = vref[63]
echo "vref_code0_v = $&code0"
echo "vref_code32_v = $&code32"
echo "vref_code63_v = $&code63"
let steps = abs(vref[1,63] - vref[0,62])
let lsb = 1e3*vecmax(steps)
echo "lsb_mv = $&lsb"
.endc
.end
