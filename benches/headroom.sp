* Tupref drain headroom of the filter's current sources and their bias replica, normal mode, mid code
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
vsupply VDD 0 {vdd}
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE tupref
cload VOUT 0 2p
.nodeset v(xdut.vref)=1.2
.control
set num_threads=1
op

* VSD - VDSAT, MV
* P11, P21 and Pr1 are the drain ends of their five-device stacks; the other four of each stack
* are stack elements, in triode by design. D1, D2 and Dr are the cascodes above them.
let p11 = 1000*(abs(@m.xdut.xloop.xfilter.xp11.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xloop.xfilter.xp11.msky130_fd_pr__pfet_01v8[vdsat])
let p21 = 1000*(abs(@m.xdut.xloop.xfilter.xp21.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xloop.xfilter.xp21.msky130_fd_pr__pfet_01v8[vdsat])
let pr1 = 1000*(abs(@m.xdut.xloop.xbias.xpr1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xloop.xbias.xpr1.msky130_fd_pr__pfet_01v8[vdsat])
let d1 = 1000*(abs(@m.xdut.xloop.xfilter.xd1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xloop.xfilter.xd1.msky130_fd_pr__pfet_01v8[vdsat])
let d2 = 1000*(abs(@m.xdut.xloop.xfilter.xd2.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xloop.xfilter.xd2.msky130_fd_pr__pfet_01v8[vdsat])
let dr = 1000*(abs(@m.xdut.xloop.xbias.xdr.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xloop.xbias.xdr.msky130_fd_pr__pfet_01v8[vdsat])
echo "p11_margin_mv = $&p11"
echo "p21_margin_mv = $&p21"
echo "pr1_margin_mv = $&pr1"
echo "d1_margin_mv = $&d1"
echo "d2_margin_mv = $&d2"
echo "dr_margin_mv = $&dr"

* SMALLEST
let worst = p11
if p21 < worst
  let worst = p21
end
if pr1 < worst
  let worst = pr1
end
if d1 < worst
  let worst = d1
end
if d2 < worst
  let worst = d2
end
if dr < worst
  let worst = dr
end

* NORMAL MODE ONLY
* The figure stands only for a settled loop with the filter in use: the hold released and VOUT
* near 1.2 V. Otherwise nothing is printed under its name, and the run fails.
let vout_v = v(VOUT)
let hold_v = v(xdut.xloop.hold)
echo "vout_v = $&vout_v"
if abs(vout_v - 1.2) < 0.06 & hold_v < 0.2
  echo "p_margin_mv = $&worst"
else
  echo "headroom: operating point not in normal mode (vout $&vout_v V, hold $&hold_v V)"
end
.endc
.end
