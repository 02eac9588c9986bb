current_design $::env(DESIGN_NAME)

set clk_period 20.0
set clk_io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# The flow reads this file again once the clock tree is built, and a new clock starts out ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Tester ports
# The tester may change any input right at the clock's rising edge, so the inputs get no minimum
# delay and hold is repaired inside the block. rst_n is asserted asynchronously but released like
# the other inputs, so recovery and removal are timed.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $clk_io_share}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {$clk_period * $clk_io_share}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
