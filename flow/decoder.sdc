current_design decoder

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation, on cell and net delays alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports against clk
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
