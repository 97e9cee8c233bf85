current_design rigtank_control

# zc and done are events from the zero-crossing and battery detectors, microseconds apart, and
# never a clock, and so are the edges that the tracker takes. Each gets a 100 ns clock here only
# so that the paths from its edges are timed. No tree is built on them, so their latency is the
# port's own net.
create_clock -name zc -period 100 [get_ports zc]
create_clock -name done -period 100 [get_ports done]

# The tracker's edges keep their order on the chip within the frame. Switch 2 closes 20 ns after
# the counted zc edge and opens at 70, a time-out rises at 50 while it is closed, and auto rises at
# 40 and falls at 60, between events. At the frame's start they would be timed against zc and done
# on edges that never coincide, such as sw2_on rising against done at the clear of finish.
create_clock -name sw2_on -period 100 -waveform {20 70} [get_ports sw2_on]
create_clock -name timeout -period 100 -waveform {50 90} [get_ports timeout]
create_clock -name auto -period 100 -waveform {40 60} [get_ports auto]

# charge is the register that the counted zc edge sets
create_generated_clock -name charge -source [get_ports zc] -divide_by 1 [get_pins {sequencer.charge*/Q}]
set_propagated_clock [all_clocks]

# sw2_on follows charge through the switch driver 10 to 30 ns after a counted zc edge, and the
# other inputs take the same bounds
set_input_delay -clock zc -max 30 [get_ports {rst_n timeout sw2_on auto below n_pin[*] zcd_pin[*] osc_pin[*] delay_pin[*]}]
set_input_delay -clock zc -min 5 [get_ports {rst_n timeout sw2_on auto below n_pin[*] zcd_pin[*] osc_pin[*] delay_pin[*]}]

set_output_delay -clock zc -max 20 [all_outputs]
set_output_delay -clock zc -min 0 [all_outputs]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
