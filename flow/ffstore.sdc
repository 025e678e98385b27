# Flip-flop store at 100 MHz, constrained like the macro it stands beside
current_design ffstore

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]

# Inputs change on the falling edge, as they do for the macro. Q must be valid by the macro's
# access limit (5 ns), half a period after the rising edge.
set inputs [get_ports {CE WE A* D*}]
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] $inputs
set_input_delay -clock clk -min [expr {0.5 * $clk_period}] $inputs
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
