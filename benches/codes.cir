* Trim codes: core VREF at each of the 64 codes, and the largest step between adjacent codes
.control
set num_threads=1
alterparam mode=0
set code = 0
set previous = 0
set largest = 0
while $code < 64
  alterparam code = $code
  reset
  op
  let vref = v(xdut.vref)
  if $code > 0
    let step = abs(vref - $previous)
    if step > $largest
      set largest = "$&step"
    end
  end
  if $code = 0
    echo "vref_code0_v = $&vref"
  end
  if $code = 32
    echo "vref_code32_v = $&vref"
  end
  if $code = 63
    echo "vref_code63_v = $&vref"
  end
  set previous = "$&vref"
  let next = $code + 1
  set code = "$&next"
end
let lsb = 1e3*$largest
echo "lsb_mv = $&lsb"
.endc
.end
