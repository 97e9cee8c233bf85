# block benches at the crossings of the specification's ranges, run by hand and never in CI
kind = "models"
kit = "sky130"

[models]
no_liberty = "rigtank is an analog receiver with a small sequencer, judged by its [[spec]] rows"

[library]
cells = ["switch1", "switch2", "level_shifter", "switch_driver", "supply_monitor",
         "zero_cross", "vbat_detector", "ring_osc", "charge_timer"]
schematic = "spice/{cell}.spice"
reason = "analog blocks, judged by the specification's rows on the whole receiver"
bench = "zero_cross"

# chgtol: the step control must watch the few-fF latch nodes, which move less than the
# default 1e-14 C and were flipped or decided wrongly inside long steps
[spice]
init = ["set num_threads=1"]
options = "chgtol=1e-16"

# slow and cold
[[corner]]
name = "ss_0C_1v62_vbat2v25"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
params = {vbat = 2.25}

[[corner]]
name = "ss_0C_1v62_vbat3v0"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
params = {vbat = 3.0}

# fast and hot at low supply
[[corner]]
name = "ff_70C_1v62_vbat2v25"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"
params = {vbat = 2.25}

[[corner]]
name = "ff_70C_1v62_vbat3v0"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"
params = {vbat = 3.0}

# passives against transistors
[[corner]]
name = "ff_res_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"
params = {vbat = 3.0}

[[corner]]
name = "ss_res_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
params = {vbat = 2.25}

# block benches
[[bench]]
name = "zero_cross"
deck = "bench/zero_cross.spice"

[[bench]]
name = "switch_drive"
deck = "bench/switch_drive.spice"

[[bench]]
name = "switch1_swing"
deck = "bench/switch1_swing.spice"
as_printed = ["junction_forward_mv", "sw2_off_current_na"]

[[bench]]
name = "supply_monitor"
deck = "bench/supply_monitor.spice"

[[bench]]
name = "vbat_detector"
deck = "bench/vbat_detector.spice"

[[bench]]
name = "vdet_offset_wide"
deck = "bench/vdet_offset_wide.spice"

[[bench]]
name = "ring_osc"
deck = "bench/ring_osc.spice"

[[bench]]
name = "ring_start"
deck = "bench/ring_start.spice"

[[bench]]
name = "charge_timer"
deck = "bench/charge_timer.spice"

[[bench]]
name = "powerup"
deck = "bench/powerup.spice"
post = "python3 bench/op_fallbacks.py"

# specification rows on these benches
[[spec]]
name = "powerup_battery_charge"
figure = "powerup.battery_charge_pc"
max = 100
unit = "pC"
about = "Battery charge drawn at power-up, battery attach and loss of the 1.8 V supply"

[[spec]]
name = "ring_start"
figure = "ring_start.start_ns"
max = 100
unit = "ns"
about = "Enable to the first full-swing clock edge at the V_BAT detector"

# project rows on these benches
[[spec]]
name = "arm_deep_level"
figure = "zero_cross.arm_deep_mv"
min = 150
max = 250
unit = "mV"
about = "Deep arm level, above the idle residual swing and below the trough before the counted edge"

[[spec]]
name = "arm_deep_holds_residual"
figure = "zero_cross.falls_170mv"
max = 0
about = "zc falls counted on a 0.17 V sine with arm_deep high (none allowed)"

# missed at ss_0C_1v62_vbat3v0, ff_res_high and ss_res_low
[[spec]]
name = "charge_timer_window"
figure = "charge_timer.timeout_us"
min = 1.5
max = 2.3
unit = "us"
about = "Charge timer, longer than a 1 V tank's charging time at 2.25 V"

[[spec]]
name = "return_gap"
figure = "switch_drive.t_sw2off_to_sw1on_ns"
max = 30
unit = "ns"
about = "Switch 2 off to switch 1 on"

[[spec]]
name = "close_delay"
figure = "switch_drive.t_sw1off_to_sw2on_ns"
max = 10
unit = "ns"
about = "Switch 1 off to switch 2 on"

[[spec]]
name = "powerup_no_fallback"
figure = "powerup.op_fallbacks"
max = 0
about = "Power-up operating points reached only through ngspice's transient fallback (none allowed)"

[[spec]]
name = "rsw1_near_zero"
figure = "switch1_swing.rsw1_max_near_zero_ohm"
max = 60
unit = "ohm"
about = "Switch 1 resistance in resonance, abs(V_C) up to 0.3 V"

[[spec]]
name = "rsw1_swing"
figure = "switch1_swing.rsw1_max_ohm"
max = 500
unit = "ohm"
about = "Switch 1 resistance in resonance, V_C from -1 to +1 V"

[[spec]]
name = "switch_junction_forward"
figure = "switch1_swing.junction_forward_mv"
max = 300
unit = "mV"
about = "Largest forward bias of a switch junction on lx or vc, V_C from -1 to +1 V"

[[spec]]
name = "switch_gate_stress"
figure = "switch1_swing.gate_stress_v"
max = 5.0
unit = "V"
about = "Largest gate-to-channel or gate-to-body voltage of the switches, V_C from -1 to +1 V"

[[spec]]
name = "sw2_off_current"
figure = "switch1_swing.sw2_off_current_na"
max = 1
unit = "nA"
at = {temp = 70}
about = "Current through the off switch 2 in resonance, V_C from -1 to +1 V, 70 C"

[[spec]]
name = "ring_frequency"
figure = "ring_osc.freq_mhz"
min = 14.4
max = 26.8
unit = "MHz"
about = "det_clk at the receiver's ring code 8, within 30% of its typical 20.6 MHz"

[[spec]]
name = "ring_first_period"
figure = "ring_osc.first_period_ratio"
min = 0.7
max = 1.3
about = "First det_clk period over the steady period"

[[spec]]
name = "ring_idle_battery"
figure = "ring_osc.idle_na"
max = 1
unit = "nA"
about = "Ring current from vbat with en low"

[[spec]]
name = "start_delay_code7"
figure = "ring_start.delay_ns_code7"
min = 549
max = 915
unit = "ns"
about = "sw2_on to the first det_clk edge at delay code 7, 732 ns +/- 25%"

# missed at every crossing, and no figure with a 3.0 V battery
[[spec]]
name = "detector_early_done"
figure = "vbat_detector.false_done"
max = 0
about = "Decisions of done with lx above vbat at the deciding det_clk edge, lx falling at the receiver's slope (none allowed)"

[[spec]]
name = "vbat_detector_offset_corners"
figure = "vdet_offset_wide.offset_mv"
min = -10
max = 10
unit = "mV"
about = "V_BAT detector input offset on the schematic, mean +/- 3 sigma over 30 samples, lx from +400 to -400 mV"
samples = 30
statistic = "3sigma"
corners = ["ss_0C_1v62_vbat2v25", "ss_0C_1v62_vbat3v0", "ff_70C_1v62_vbat2v25", "ff_70C_1v62_vbat3v0", "ff_res_high", "ss_res_low"]
reason = "the offset row names no corner, so it holds at each crossing"
