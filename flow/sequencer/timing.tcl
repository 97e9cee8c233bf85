read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $::env(SEQUENCER_NETLIST)
link_design rigtank_sequencer
read_spef $::env(SEQUENCER_SPEF)

# time the clear arcs too: sw2_on and rst_n release the count's clear through finish
set sta_preset_clear_arcs_enabled 1
read_sdc $::env(SEQUENCER_SDC)

if {![check_setup -verbose]} {
    error "constraints leave paths untimed"
}
report_checks -path_delay max -group_path_count 4 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 4 -fields {slew cap input_pins} -digits 3

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
