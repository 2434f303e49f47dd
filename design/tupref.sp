* Tupref 1.2 V reference macro
.subckt tupref VDD VSS VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY
xloop VDD VSS VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY vref vref
+ tupref_loop
.ends

* The amplifier's output has a port of its own, apart from VREF, so that the stability and filter
* benches can reach the loop. The macro ties both ports to one net.
.subckt tupref_loop VDD VSS VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE EN READY
+ amp_out vref

* SUPERVISOR AND POWER SWITCH
* Every block but the supervisor's enable input and READY driver runs from vdd_sw, which the
* supervisor's PMOS switch opens while EN is low.
xsupervisor VDD VSS EN READY vdd_sw VOUT vref va vb released bias_amp supply_tap vref_held hold_tg
+ hold_rm tupref_supervisor

* BANDGAP LOOP
xcore vdd_sw VSS vref amp_out va bias_amp vtap TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] vb
+ tupref_core
xstartup vdd_sw VSS vref va bias_amp released tupref_startup

* BIAS AND FILTER
xbias vdd_sw VSS vref bias_amp bias_p bias_pc bias_nc tupref_bias
xfilter vdd_sw VSS vtap VOUT TRIM_MODE hold_tg hold_rm bias_p bias_pc bias_nc gate1 gate2
+ bias_p_filtered bias_pc_filtered tupref_filter

* RESISTORS OF res_xhigh_po
* Rm (two cells, 48 MOhm), the two 48 MOhm bias-line resistors, the supervisor's supply divider
* (nine cells) and its VREF hold are tupref_rm cells at this level rather than inside their
* cells: simulation replaces each leaf cell by its own netlist, and Rm's netlist is the one that
* makes its thermal noise and temperature coefficient. The bias-line resistors and the divider
* sit over an n-well on vdd_sw: the bias lines then follow the supply that P1 and P2 sit on, and
* the divider's tap follows a fast supply dip at once instead of through its own 216 MOhm.
xrm1 gate2 gate_middle VSS tupref_rm
xrm2 gate_middle gate1 VSS tupref_rm
xrp1 bias_p bias_p_middle vdd_sw tupref_rm
xrp2 bias_p_middle bias_p_filtered vdd_sw tupref_rm
xrc1 bias_pc bias_pc_middle vdd_sw tupref_rm
xrc2 bias_pc_middle bias_pc_filtered vdd_sw tupref_rm
* Supply divider, 7/9 of vdd_sw at the tap: the supply is good above about 1.57 V
xrs1 vdd_sw supply1 vdd_sw tupref_rm
xrs2 supply1 supply_tap vdd_sw tupref_rm
xrs3 supply_tap supply3 vdd_sw tupref_rm
xrs4 supply3 supply4 vdd_sw tupref_rm
xrs5 supply4 supply5 vdd_sw tupref_rm
xrs6 supply5 supply6 vdd_sw tupref_rm
xrs7 supply6 supply7 vdd_sw tupref_rm
xrs8 supply7 supply8 vdd_sw tupref_rm
xrs9 supply8 VSS vdd_sw tupref_rm
xrh vref vref_held VSS tupref_rm

* ESTIMATED WIRE LOADS
* Routing between the blocks, about 0.1 fF/um of met1 and met2 over the estimated run lengths.
* Wires inside the drawn core come from its extraction; va here is only its run to the start-up
* and the supervisor.
cw_vref vref VSS 60f
cw_va va VSS 20f
cw_vtap vtap VSS 20f
cw_bias_amp bias_amp VSS 40f
cw_bias_p bias_p VSS 30f
cw_bias_pc bias_pc VSS 30f
cw_bias_nc bias_nc VSS 30f
cw_vout VOUT VSS 20f
cw_hold_tg hold_tg VSS 20f
cw_hold_rm hold_rm VSS 20f
cw_released released VSS 20f
cw_supply_tap supply_tap VSS 10f
cw_vdd_sw vdd_sw VSS 200f
* Bottom plate of Cs (met3, about 25,000 um^2) to substrate, about 0.02 fF/um^2; it sits on VOUT.
cw_cs_bottom VOUT VSS 0.5p
.ends
