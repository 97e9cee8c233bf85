# the stall with the sequencer held in reset, run by hand and never in CI, because its 1.2 ms of
# build-up takes about ten minutes a corner for a figure of the datasheet's operating conditions
kind = "models"
kit = "sky130"

[models]
no_liberty = "rigtank is an analog receiver with a small sequencer, judged by its [[spec]] rows"

[library]
cells = ["switch1", "switch2", "level_shifter", "switch_driver", "supply_monitor",
         "zero_cross", "vbat_detector", "ring_osc", "charge_timer"]
schematic = "spice/{cell}.spice"
reason = "analog blocks, judged by the specification's rows on the whole receiver"
bench = "stall_reset"

[[cell]]
name = "switch2"
layout = "build/layout/switch2.gds"
parasitics = "c"

[[cell]]
name = "vbat_detector"
layout = "build/layout/vbat_detector.gds"
parasitics = "c"

[[cell]]
name = "switch1"
layout = "build/layout/switch1.gds"
parasitics = "c"

[[cell]]
name = "switch_driver"
layout = "build/layout/switch_driver.gds"
parasitics = "c"

[spice]
init = ["set num_threads=1"]
options = "chgtol=1e-16"

# the sign-off corners
[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27
params = {vbat = 2.5}

[[corner]]
name = "ss_0C_1v62"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
params = {vbat = 2.25}

[[corner]]
name = "ff_70C_1v98"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"
params = {vbat = 3.0}

[[bench]]
name = "stall_reset"
deck = "bench/stall_reset.spice"
minutes = 60
