read_sdc $::env(CONTROL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
