* Trim code inputs for the benches: code sets the six bits, each driven at the vdig level through 1 kOhm.
.param code=32
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
vtrim0 trim_src0 0 {vdig*b0}
vtrim1 trim_src1 0 {vdig*b1}
vtrim2 trim_src2 0 {vdig*b2}
vtrim3 trim_src3 0 {vdig*b3}
vtrim4 trim_src4 0 {vdig*b4}
vtrim5 trim_src5 0 {vdig*b5}
rtrim0 trim_src0 TRIM[0] 1k
rtrim1 trim_src1 TRIM[1] 1k
rtrim2 trim_src2 TRIM[2] 1k
rtrim3 trim_src3 TRIM[3] 1k
rtrim4 trim_src4 TRIM[4] 1k
rtrim5 trim_src5 TRIM[5] 1k
