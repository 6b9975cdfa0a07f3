current_design tm_seq

# TESTER STEP
set clk_period 20
create_clock -name tm_step -period $clk_period [get_ports tm_step]
set_clock_uncertainty 0.2 [get_clocks tm_step]

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# MODE INPUTS
# The tester moves tm_en and rst_n only while tm_step is low, so both are
# launched from the falling edge. The release of the flops' asynchronous clear
# is then timed against the rising edges on either side (recovery and removal).
set mode_inputs [get_ports {tm_en rst_n}]
set_input_delay -clock tm_step -clock_fall -min 1 $mode_inputs
set_input_delay -clock tm_step -clock_fall -max 8 $mode_inputs

# SELECT OUTPUTS
set_output_delay -clock tm_step -min 0 [all_outputs]
set_output_delay -clock tm_step -max 4 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
