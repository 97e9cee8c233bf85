core in a stall with the field present: vdd absent, and the sequencer held in reset

.include $ROOT/spice/rigtank_core.spice

* field at 4 uW, the level that the charge_4u calibration held on average at ff
.param emf_amplitude = 0.0582
.param field_start = 10u
.param coil_inductance = 7.2m
.param coil_resistance = 44.4
.param tank_capacitance = 1.4n
.param pad_capacitance = 1p
.param reference_current = 10n
.param battery_resistance = 10

* field
vfield emf 0 sin(0 {emf_amplitude} 50k {field_start})

* vdd absent
vsupply_absent vdd_absent 0 0
vbattery_absent battery_absent 0 {vbat}
rbattery_absent battery_absent vbat_absent {battery_resistance}
vcharge_absent charge_absent_source 0 0
rcharge_absent charge_absent_source charge_absent 3k
rarm_absent arm_absent 0 3k
ireference_absent iref_absent 0 0
rreference_absent iref_absent 0 1g
xcore_absent lx_absent vc_absent vbat_absent vdd_absent 0 iref_absent zc_absent arm_absent
+ charge_absent done_absent timeout_absent on_absent
+ 0 0 0 0 0 0 0 0 0 0 0 0 rigtank_core
lcoil_absent emf coil_absent {coil_inductance}
rcoil_absent coil_absent lx_absent {coil_resistance}
ctank_absent vc_absent 0 {tank_capacitance}
cpad_lx_absent lx_absent 0 {pad_capacitance}
cpad_vc_absent vc_absent 0 {pad_capacitance}

* vdd present, the sequencer held in reset with charge low, receiver codes
vsupply_reset vdd_reset 0 {vdd}
vbattery_reset battery_reset 0 {vbat}
rbattery_reset battery_reset vbat_reset {battery_resistance}
vcharge_reset charge_reset_source 0 0
rcharge_reset charge_reset_source charge_reset 3k
rarm_reset arm_reset 0 3k
vreset_reset reset_source_reset 0 0
rreset_reset reset_source_reset rst_n_reset 3k
ireference_reset iref_reset 0 {reference_current}
xcore_reset lx_reset vc_reset vbat_reset vdd_reset 0 iref_reset zc_reset arm_reset
+ charge_reset done_reset timeout_reset on_reset
+ 0 0 vdd_reset 0 0 0 0 vdd_reset 0 vdd_reset 0 rst_n_reset rigtank_core
lcoil_reset emf coil_reset {coil_inductance}
rcoil_reset coil_reset lx_reset {coil_resistance}
ctank_reset vc_reset 0 {tank_capacitance}
cpad_lx_reset lx_reset 0 {pad_capacitance}
cpad_vc_reset vc_reset 0 {pad_capacitance}

* pin capacitance of the sequencer's cells
cpin_zc_reset zc_reset 0 3f
cpin_done_reset done_reset 0 2f
cpin_timeout_reset timeout_reset 0 2f
cpin_on_reset on_reset 0 2f

.save v(emf) v(lx_absent) v(vc_absent) v(xcore_absent.g1n) v(xcore_absent.g1p)
+ v(xcore_absent.g2b) v(xcore_absent.xswitch2.mid)
+ v(lx_reset) v(vc_reset) v(xcore_reset.g1n) v(xcore_reset.g1p)
+ v(xcore_reset.g2b) v(xcore_reset.xswitch2.mid)
+ v(battery_absent) v(vbat_absent) i(vbattery_absent) i(lcoil_absent) v(coil_absent)
+ v(battery_reset) v(vbat_reset) i(vbattery_reset) i(lcoil_reset) v(coil_reset) i(vsupply_reset)
+ v(iref_reset) v(vdd_reset)

.control
set num_threads=1
* Three envelope time constants of field: a tank that could build up would reach 95% of its
* stall amplitude.
tran 20n 0.61m 0 100n

define larger(a, b) (a + b + abs(a - b)) / 2

* vdd absent, gate to channel of each device on lx and vc
let sw1_nmos_absent = larger(abs(v(xcore_absent.g1n) - v(vc_absent)), abs(v(xcore_absent.g1n) - v(lx_absent)))
let sw1_pmos_absent = larger(abs(v(xcore_absent.g1p) - v(vc_absent)), abs(v(xcore_absent.g1p) - v(lx_absent)))
let sw2_lx_absent = larger(abs(v(xcore_absent.g2b) - v(lx_absent)), abs(v(xcore_absent.g2b) - v(xcore_absent.xswitch2.mid)))
let stress_absent = larger(larger(sw1_nmos_absent, sw1_pmos_absent), sw2_lx_absent)
let absent_sw1_nmos_v = vecmax(sw1_nmos_absent)
let absent_sw1_pmos_v = vecmax(sw1_pmos_absent)
let absent_sw2_lx_v = vecmax(sw2_lx_absent)
let absent_gate_stress_v = vecmax(stress_absent)
let absent_vc_peak_v = vecmax(abs(v(vc_absent)))
* first time over 5.0 V after the field starts, or -1
let absent_over_5v_us = -1
if absent_gate_stress_v > 5.0
  meas tran t_over_absent when stress_absent=5.0 rise=1
  let absent_over_5v_us = (t_over_absent - 10u) * 1e6
end

* reset, gate to channel of each device on lx and vc
let sw1_nmos_reset = larger(abs(v(xcore_reset.g1n) - v(vc_reset)), abs(v(xcore_reset.g1n) - v(lx_reset)))
let sw1_pmos_reset = larger(abs(v(xcore_reset.g1p) - v(vc_reset)), abs(v(xcore_reset.g1p) - v(lx_reset)))
let sw2_lx_reset = larger(abs(v(xcore_reset.g2b) - v(lx_reset)), abs(v(xcore_reset.g2b) - v(xcore_reset.xswitch2.mid)))
let stress_reset = larger(larger(sw1_nmos_reset, sw1_pmos_reset), sw2_lx_reset)
let reset_sw1_nmos_v = vecmax(sw1_nmos_reset)
let reset_sw1_pmos_v = vecmax(sw1_pmos_reset)
let reset_sw2_lx_v = vecmax(sw2_lx_reset)
let reset_gate_stress_v = vecmax(stress_reset)
let reset_vc_peak_v = vecmax(abs(v(vc_reset)))
let reset_over_5v_us = -1
if reset_gate_stress_v > 5.0
  meas tran t_over_reset when stress_reset=5.0 rise=1
  let reset_over_5v_us = (t_over_reset - 10u) * 1e6
end

let gate_stress_v = larger(absent_gate_stress_v, reset_gate_stress_v)

* loss inside each core: energy in from the field, battery and supply, less the coil's and the
* battery's resistance, the reference and the change in stored energy; a run that creates energy
* reads it negative
let n = length(time) - 1
* the coil, tank and pads of the parameters above
let l_coil = 7.2m
let c_tank = 1.4n
let c_pad = 1p
foreach case absent reset
  let p_in = v(emf) * i(lcoil_$case) - v(battery_$case) * i(vbattery_$case)
  let p_out = (v(coil_$case) - v(lx_$case)) * i(lcoil_$case) - (v(battery_$case) - v(vbat_$case)) * i(vbattery_$case)
  let stored = 0.5 * l_coil * i(lcoil_$case)^2 + 0.5 * (c_tank + c_pad) * v(vc_$case)^2 + 0.5 * c_pad * v(lx_$case)^2
  meas tran e_in integ p_in from=0 to=0.61m
  meas tran e_out integ p_out from=0 to=0.61m
  let balance_$case = 1e12 * (e_in - e_out - (stored[n] - stored[0]))
end
let p_vdd = -v(vdd_reset) * i(vsupply_reset)
let p_ref = 10n * v(iref_reset)
meas tran e_vdd integ p_vdd from=0 to=0.61m
meas tran e_ref integ p_ref from=0 to=0.61m
let absent_energy_balance_pj = balance_absent
let reset_energy_balance_pj = balance_reset + 1e12 * (e_vdd - e_ref)

echo "absent_sw1_nmos_v = $&absent_sw1_nmos_v"
echo "absent_sw1_pmos_v = $&absent_sw1_pmos_v"
echo "absent_sw2_lx_v = $&absent_sw2_lx_v"
echo "absent_gate_stress_v = $&absent_gate_stress_v"
echo "absent_vc_peak_v = $&absent_vc_peak_v"
echo "absent_over_5v_us = $&absent_over_5v_us"
echo "reset_sw1_nmos_v = $&reset_sw1_nmos_v"
echo "reset_sw1_pmos_v = $&reset_sw1_pmos_v"
echo "reset_sw2_lx_v = $&reset_sw2_lx_v"
echo "reset_gate_stress_v = $&reset_gate_stress_v"
echo "reset_vc_peak_v = $&reset_vc_peak_v"
echo "reset_over_5v_us = $&reset_over_5v_us"
echo "gate_stress_v = $&gate_stress_v"
echo "absent_energy_balance_pj = $&absent_energy_balance_pj"
echo "reset_energy_balance_pj = $&reset_energy_balance_pj"
.endc
.end
