current_design calibration

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
# en, cmp and buck_en change with no relation to clk (en is resynchronised by
# two flops, cmp is sampled on the falling edge), so the input delays only
# bound their wires and their hold checks are cut.
set inputs [get_ports {en cmp buck_en}]
set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 0 $inputs
set_false_path -hold -from $inputs

# a trial on trim must reach the dac and settle the comparator before cmp is
# sampled on the falling edge, so the outputs get the first 100 ns of the period
set_output_delay -clock clk -max 900 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
