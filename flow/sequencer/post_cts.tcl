read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
