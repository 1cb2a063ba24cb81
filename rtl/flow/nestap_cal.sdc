current_design nestap_cal

set clk_period 1000.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# min delays of zero: the comparators, pol and the display code may change right after an edge
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
