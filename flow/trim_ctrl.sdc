# trim_ctrl at 20 MHz
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow sources this file again once the tree is built, and the clock that
# it creates anew must then be propagated before timing repair.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
set inputs [get_ports {rst_n start flag flag_valid}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

# synchronous inputs and outputs, 20% of the period outside
set_input_delay -clock clk -max 10.0 [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start}]
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# flag and flag_valid from the tester each enter a two-flop synchroniser, so
# they keep only a bound on their delay and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {flag flag_valid}]
set_false_path -hold -from [get_ports {flag flag_valid}]
