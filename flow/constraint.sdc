current_design tupref_trim

# TESTER CLOCK
# 10 MHz: five time constants of the slow corner's pole are 1.33 million cycles, well inside
# wait_cycles[23:0].
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
