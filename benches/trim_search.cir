* Production trim at 27 C on operating points. In trim mode a binary search sets the bits from the
* top; the code and the one above are then compared and the nearer kept, because the search alone
* stops at the highest code below the target. Normal mode then keeps the nearest of that code and
* its two neighbours. delta_mv is VOUT less the filter's input (the core's divider tap), the
* filter's own offset. Loop state is kept in variables, because each op starts a new plot.
* Every reset reloads the deck's .temp, the corner's temperature, so the trim temperature is set
* again after each one, and each operating point prints the temperature it ran at.
.control
set num_threads=1
set target = 1.2
set trim_temp = 27

* UNTRIMMED, MID CODE, NORMAL MODE
alterparam mode=0
alterparam code=32
reset
option temp=$trim_temp
op
let temp_now = v(trim_temp)
echo "trim_temp_c = $&temp_now"
let untrimmed = (v(VOUT) - $target)*1e3
set untrimmed_mv = "$&untrimmed"

* BINARY SEARCH IN TRIM MODE
alterparam mode=1
set code = 0
set bit = 32
while $bit >= 1
  let next = $code + $bit
  set try = "$&next"
  alterparam code = $try
  reset
  option temp=$trim_temp
  op
  let temp_now = v(trim_temp)
  echo "trim_temp_c = $&temp_now"
  if v(VOUT) <= $target
    set code = $try
  end
  let half = floor($bit/2)
  set bit = "$&half"
end

* NEARER OF THE CODE AND THE ONE ABOVE
alterparam code = $code
reset
option temp=$trim_temp
op
let temp_now = v(trim_temp)
echo "trim_temp_c = $&temp_now"
let err_here = abs(v(VOUT) - $target)
set err_found = "$&err_here"
set code_found = $code
if $code < 63
  let next = $code + 1
  set up = "$&next"
  alterparam code = $up
  reset
  option temp=$trim_temp
  op
  let temp_now = v(trim_temp)
  echo "trim_temp_c = $&temp_now"
  let err_up = abs(v(VOUT) - $target)
  if err_up < $err_found
    set code_found = $up
    set err_found = "$&err_up"
  end
end
let search = 1e3*$err_found
set search_mv = "$&search"

* NEAREST OF THREE IN NORMAL MODE
alterparam mode=0
set kept_code = $code_found
set best = 1
let first = $code_found - 1
let last = $code_found + 1
if first < 0
  let first = 0
end
if last > 63
  let last = 63
end
set try = "$&first"
set last = "$&last"
while $try <= $last
  alterparam code = $try
  reset
  option temp=$trim_temp
  op
  let temp_now = v(trim_temp)
  echo "trim_temp_c = $&temp_now"
  let err = abs(v(VOUT) - $target)
  if err < $best
    let signed = 1e3*(v(VOUT) - $target)
    let delta = 1e3*(v(VOUT) - v(xdut.xloop.vtap))
    set best = "$&err"
    set kept_code = $try
    set trimmed_mv = "$&signed"
    set delta_mv = "$&delta"
  end
  let next = $try + 1
  set try = "$&next"
end
.endc
