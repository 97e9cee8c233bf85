read_liberty $::env(CONTROL_LIBERTY)
read_verilog $::env(CONTROL_NETLIST)
link_design rigtank_control
read_spef $::env(CONTROL_SPEF)

# time the clear arcs too: sw2_on and rst_n release the count's clear through finish, and the
# tracker's time-out mark is cleared by sw2_on
set sta_preset_clear_arcs_enabled 1
read_sdc $::env(CONTROL_SDC)

if {![check_setup -verbose]} {
    error "constraints leave paths untimed"
}
report_checks -path_delay max -group_path_count 4 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 4 -fields {slew cap input_pins} -digits 3

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
