current_design central

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_input_delay [expr 0.2 * $clk_period] -clock clk $inputs
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
