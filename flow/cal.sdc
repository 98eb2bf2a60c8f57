# Calibration logic constraints
current_design cal

# Clock at 10 MHz
create_clock -name clk -period 100 [get_ports clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator and the reset pin switch at any time against clk, so they are bounded
# instead of timed. The comparator enters a two-flop synchroniser, and the first cycle
# after the reset falls changes only the counter's lowest bit and the synchroniser.
set_input_delay 0 -clock clk [get_ports {cmp rst}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {cmp rst}]
set_false_path -hold -from [get_ports {cmp rst}]

# Outputs to the analog blocks
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
