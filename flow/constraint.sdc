current_design ebeseg_ctrl

set clk_period 6.25
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# baseband interface
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# The baseband logic shares the clock tree, so port delays count from the mean clock
# arrival at the registers once the tree is built, and from the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {$clk_period * $io_fraction}] $inputs
set_output_delay {*}$outside [expr {$clk_period * $io_fraction}] [all_outputs]
