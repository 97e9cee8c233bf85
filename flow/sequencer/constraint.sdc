current_design rigtank_sequencer

# zc and done are events from the zero-crossing and battery detectors, microseconds apart, and
# never a clock. Each gets a 100 ns clock here only so that the paths from its edges are timed.
# No tree is built on them, so their latency is the port's own net.
create_clock -name zc -period 100 [get_ports zc]
create_clock -name done -period 100 [get_ports done]
set_propagated_clock [all_clocks]

# sw2_on follows charge through the switch driver 10 to 30 ns after a counted zc edge, and the
# other inputs take the same bounds
set_input_delay -clock zc -max 30 [get_ports {rst_n timeout sw2_on n_reso[*]}]
set_input_delay -clock zc -min 5 [get_ports {rst_n timeout sw2_on n_reso[*]}]
set_output_delay -clock zc -max 20 [all_outputs]
set_output_delay -clock zc -min 0 [all_outputs]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
