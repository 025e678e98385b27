# Self-test controller at 100 MHz, on the macro's own CLK
current_design march

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# The macro's Q is valid within its access limit (5 ns) after CLK rises and holds for at least
# 1 ns (1.27 ns at fast), so q gets half a period late and a tenth early. The other inputs come
# from a tester or the chip's own logic on the same clock, launched on the rising edge.
set control_inputs [get_ports {rst_n start sweep code* checkerboard first* last*}]
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports q*]
set_input_delay -clock clk -min [expr {0.1 * $clk_period}] [get_ports q*]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $control_inputs
set_input_delay -clock clk -min 0.0 $control_inputs

# Every output launches on the falling edge, and the macro samples ce, we, a and d on the next
# rising edge of the clock at its own pin, not through our tree. Its setup and hold are both under
# 1 ns, so the outputs get a tenth of the period either side of that edge.
set_output_delay -clock clk -max [expr {0.1 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min [expr {-0.1 * $clk_period}] [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
