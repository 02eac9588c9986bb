current_design fp_loader

set clk_period 20.0
set clk_io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# rst_n is asserted asynchronously, but the tester releases it between clock edges like its
# other inputs. We keep it as an ordinary input so that recovery and removal are timed.
set_input_delay [expr {$clk_period * $clk_io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_share}] -clock clk [all_outputs]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
