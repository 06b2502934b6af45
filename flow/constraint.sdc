current_design umbra_seq

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# gates of the footer, the clamps and the LDO switches, and a logic input for ready
set_load 1.5 [get_ports core_en]
set_load 0.6 [get_ports clamp]
set_load 0.02 [get_ports {ldo_en ready}]

# en and rst_n are asynchronous: a bound on their wires and no hold check
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# the enables drive analog switches, which have no clock, so this is only a bound
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
