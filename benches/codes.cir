* Trim codes: core VREF at each of the 64 codes, and the largest step between adjacent codes
* A dc sweep of the code starts each point from the last one; an operating point from reset
* takes about ten times as long on the extracted core. Both halves start at the mid code, where
* the node set on VREF holds: a sweep from code 0 found the collapsed core at the slow corner.
.control
set num_threads=1
alterparam mode=0
reset
dc vcode 32 0 -1
let down = v(xdut.vref)
let code0 = down[32]
let lsb_down = 1e3*vecmax(abs(down[1,32] - down[0,31]))
set code0_v = $&code0
set lsb_down_mv = $&lsb_down
dc vcode 32 63 1
let up = v(xdut.vref)
let code32 = up[0]
let code63 = up[31]
let lsb = 1e3*vecmax(abs(up[1,31] - up[0,30]))
let lsb_low = $lsb_down_mv
if lsb_low > lsb
  let lsb = lsb_low
end
echo "vref_code0_v = $code0_v"
echo "vref_code32_v = $&code32"
echo "vref_code63_v = $&code63"
echo "lsb_mv = $&lsb"
.endc
.end
