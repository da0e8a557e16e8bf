# kawmod_dwa constraints, clk is phi1 at 1.28 MHz
current_design kawmod_dwa

set clk_period 781.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers, loads and limits
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# 5 % on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparators decide within 3.4 ns of the fall of phi1, and the unit
# selects must have settled 5 ns later, ahead of phi2d. The two delays
# below leave exactly that budget to the path from d to sel, because a
# set_max_delay would count both port delays as well.
set half_period [expr {$clk_period / 2}]
set decide 3.4
set d_to_sel_budget 5.0
set_input_delay {*}$outside -max [expr {$half_period + $decide}] [get_ports d*]
set_input_delay {*}$outside -min $half_period [get_ports d*]
set_output_delay {*}$outside -max [expr {$half_period - $decide - $d_to_sel_budget}] [get_ports sel*]
set_output_delay {*}$outside -min 0.0 [get_ports sel*]

# reset and enable, static pins changed in step with clk
set_input_delay {*}$outside -max 100.0 [get_ports {rst_n dwa_en}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n dwa_en}]
