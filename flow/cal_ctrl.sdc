current_design cal_ctrl_core

# CLOCK
# The logic runs on FRAME but is timed at the 4.096 MHz slot period, a quarter of a frame,
# so its outputs settle within the first slot.
create_clock -name clk -period 244.140625 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 48.8 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]
set_output_delay -clock clk -max 48.8 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# CROSSINGS
# RST_N and TMODE are asynchronous pins, each caught by its own two-stage synchroniser
# (reset_sync, tmode_meta and tmode_sync). Their paths keep a bound of one tenth of the
# period, and hold and removal are not timed on them. The clear's release needs no
# removal margin, because every register holds its reset value until reset_sync passes
# the release on.
set_max_delay -ignore_clock_latency -from [get_ports {rst_n tmode[*]}] 24.4
set_false_path -hold -from [get_ports {rst_n tmode[*]}]
