* Tupref brown-out: from the settled state, the supply dips to dip_v for dip_s, normal mode, mid code
.include $ROOT/design/tupref.sp
.include $ROOT/benches/trim_inputs.sp
.param tdip=0.5m

* SUPPLY THROUGH 1 OHM, 1 US EDGES
* The falling edge is written in 50 ns steps so that the simulator takes a point at least every
* 50 ns while VOUT and READY part; READY must fall before VOUT has moved 1 mV.
vsupply vsupply 0 pwl(0 {vdd} {tdip} {vdd}
+ {tdip+0.05u} {vdd-(vdd-dip_v)*0.05} {tdip+0.10u} {vdd-(vdd-dip_v)*0.10} {tdip+0.15u} {vdd-(vdd-dip_v)*0.15} {tdip+0.20u} {vdd-(vdd-dip_v)*0.20} {tdip+0.25u} {vdd-(vdd-dip_v)*0.25} {tdip+0.30u} {vdd-(vdd-dip_v)*0.30} {tdip+0.35u} {vdd-(vdd-dip_v)*0.35} {tdip+0.40u} {vdd-(vdd-dip_v)*0.40} {tdip+0.45u} {vdd-(vdd-dip_v)*0.45} {tdip+0.50u} {vdd-(vdd-dip_v)*0.50} {tdip+0.55u} {vdd-(vdd-dip_v)*0.55} {tdip+0.60u} {vdd-(vdd-dip_v)*0.60} {tdip+0.65u} {vdd-(vdd-dip_v)*0.65} {tdip+0.70u} {vdd-(vdd-dip_v)*0.70} {tdip+0.75u} {vdd-(vdd-dip_v)*0.75} {tdip+0.80u} {vdd-(vdd-dip_v)*0.80} {tdip+0.85u} {vdd-(vdd-dip_v)*0.85} {tdip+0.90u} {vdd-(vdd-dip_v)*0.90} {tdip+0.95u} {vdd-(vdd-dip_v)*0.95}
+ {tdip+1u} {dip_v} {tdip+1u+dip_s} {dip_v} {tdip+2u+dip_s} {vdd})
rsupply vsupply VDD 1

* MODE AND ENABLE
vmode mode_src 0 0
rmode mode_src TRIM_MODE 1k
ven en_src 0 {vdig}
ren en_src EN 1k

* DEVICE AND LOADS
* The operating point starts from the running core, as the trim bench does
.nodeset v(xdut.vref)=1.2
xdut VDD 0 VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY tupref
cload VOUT 0 2p
cready READY 0 20f

* The run starts from the operating point with EN high, which is the settled state, and goes 80 ms
* past the supply's return: READY is due within 10 ms, and VOUT must head back to its settled value over
* the last 30 ms.
* Trapezoidal integration rings from step to step after a logic edge
.option method=gear
.save v(VOUT) v(READY) v(vsupply)
.tran 1u {tdip+2u+dip_s+80m} 0 50u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata brownout.txt v(VOUT) v(READY) v(vsupply)
.endc
.end
