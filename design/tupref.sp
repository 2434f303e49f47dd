* Tupref 1.2 V reference macro
.subckt tupref VDD VSS VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE
xloop VDD VSS VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE vref vref tupref_loop
.ends

* The amplifier's output has a port of its own, apart from VREF, so that the stability and filter
* benches can reach the loop. The macro ties both ports to one net.
.subckt tupref_loop VDD VSS VOUT TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_MODE amp_out vref

* BANDGAP LOOP
xcore VDD VSS vref amp_out va bias_amp vtap TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] vb tupref_core
xstartup VDD VSS vref va bias_amp tupref_startup

* BIAS AND FILTER
xbias VDD VSS vref bias_amp bias_p bias_pc bias_nc tupref_bias
xfilter VDD VSS vtap VOUT TRIM_MODE hold bias_p bias_pc bias_nc gate1 gate2 bias_p_filtered
+ bias_pc_filtered tupref_filter

* POWER-UP HOLD
* Keeps the filter bypassed, as in trim mode, for about 3 ms after power-up, until the bias lines
* have settled.
xhold VDD VSS timer hold tupref_hold

* FILTER RESISTORS OF res_xhigh_po
* Rm (two cells, 48 MOhm), the two 48 MOhm bias-line resistors and the hold's 72 MOhm timer
* resistor are tupref_rm cells at this level rather than inside their cells: simulation replaces
* each leaf cell by its own netlist, and Rm's netlist is the one that makes its thermal noise and
* temperature coefficient. The bias-line resistors sit over an n-well on VDD, so their capacitance
* holds the lines on VDD; the timer's sit on the substrate, so that a fast supply edge does not
* lift the timer.
xrm1 gate2 gate_middle VSS tupref_rm
xrm2 gate_middle gate1 VSS tupref_rm
xrp1 bias_p bias_p_middle VDD tupref_rm
xrp2 bias_p_middle bias_p_filtered VDD tupref_rm
xrc1 bias_pc bias_pc_middle VDD tupref_rm
xrc2 bias_pc_middle bias_pc_filtered VDD tupref_rm
xrt1 VDD timer_upper VSS tupref_rm
xrt2 timer_upper timer_lower VSS tupref_rm
xrt3 timer_lower timer VSS tupref_rm

* ESTIMATED WIRE LOADS
* Routing between the blocks, about 0.1 fF/um of met1 and met2 over the estimated run lengths.
* Wires inside the drawn core come from its extraction; va here is only its run to the start-up.
cw_vref vref VSS 60f
cw_va va VSS 10f
cw_vtap vtap VSS 20f
cw_bias_amp bias_amp VSS 30f
cw_bias_p bias_p VSS 30f
cw_bias_pc bias_pc VSS 30f
cw_bias_nc bias_nc VSS 30f
cw_vout VOUT VSS 20f
cw_hold hold VSS 20f
cw_timer timer VSS 10f
* Bottom plate of Cs (met3, about 25,000 um^2) to substrate, about 0.02 fF/um^2; it sits on VOUT.
cw_cs_bottom VOUT VSS 0.5p
.ends
