# kawmod_cal constraints, 1.28 MHz modulator clock
current_design kawmod_cal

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

# The middle comparator latches at the fall of clk and decides within 14 ns,
# and its SR latch holds the result until the next fall
set half_period [expr {$clk_period / 2}]
set_input_delay {*}$outside -max [expr {$half_period + 20.0}] [get_ports cmp_mid]
set_input_delay {*}$outside -min $half_period [get_ports cmp_mid]

# reset released by the test bench or the top level, in step with clk
set_input_delay {*}$outside -max 100.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# The switch drivers and the trim DAC need their inputs settled 50 ns after the edge
set_output_delay {*}$outside -max [expr {$clk_period - 50.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
