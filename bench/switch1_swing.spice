switch 1 in resonance over a V_C swing of -1 to +1 V

* supplies
vdd vdd 0 {vdd}
vbattery battery 0 {vbat}
rbattery battery vbat 10

* controls held in resonance
vcharge charge_src 0 0
vtimeout timeout_src 0 0

* tank voltage from a source
* The coil is left out, because in a DC sweep it would tie lx to vss through 44.4 ohm. Each copy
* carries only its 10 uA test current.
vswing swing 0 0

* test current from lx into vc
rcharge_a charge_src charge_a 1k
rtimeout_a timeout_src timeout_a 1k
xmon_a vdd vbat vdd_ok_a 0 supply_monitor
xdrv_a charge_a timeout_a vdd_ok_a g1n_a g1p_a g2a_a g2b_a sw2_on_a sw2_on_lv_a vdd vbat 0 switch_driver
xs1_a lx1_a vc_a g1n_a g1p_a vbat 0 switch1
cjunction_vc_a vc_a vbat 150f
xs2_a lx2_a vbat g2a_a g2b_a 0 switch2
vsense1_a lx_a lx1_a 0
vsense2_a lx_a lx2_a 0
csw2_a sw2_on_a 0 30f
csw2lv_a sw2_on_lv_a 0 10f
rswing_a swing vc_a 10
ctank_a vc_a 0 1.4n
clx_a lx_a 0 1.3p
itest_a 0 lx_a 10u

* test current from vc into lx
rcharge_b charge_src charge_b 1k
rtimeout_b timeout_src timeout_b 1k
xmon_b vdd vbat vdd_ok_b 0 supply_monitor
xdrv_b charge_b timeout_b vdd_ok_b g1n_b g1p_b g2a_b g2b_b sw2_on_b sw2_on_lv_b vdd vbat 0 switch_driver
xs1_b lx1_b vc_b g1n_b g1p_b vbat 0 switch1
cjunction_vc_b vc_b vbat 150f
xs2_b lx2_b vbat g2a_b g2b_b 0 switch2
vsense1_b lx_b lx1_b 0
vsense2_b lx_b lx2_b 0
csw2_b sw2_on_b 0 30f
csw2lv_b sw2_on_lv_b 0 10f
rswing_b swing vc_b 10
ctank_b vc_b 0 1.4n
clx_b lx_b 0 1.3p
itest_b lx_b 0 10u

.control
set num_threads=1
dc vswing -1 1 0.01

* middle node of each switch 2
let mid_a = v(xs2_a.mid)
let mid_b = v(xs2_b.mid)

let rsw1_max_near_zero_ohm = 0
let rsw1_max_ohm = 0
let rsw1_min_ohm = 1e9
let sw2_off_current_na = 0
let junction_forward_mv = -1e9
let gate_stress_v = 0

foreach k _a _b

  * driver state
  let g1n_low = v(g1n$k)[0] - 0.95 * v(vbat)[0]
  let g1p_high = v(g1p$k)[0] - 0.05 * v(vbat)[0]
  let g2a_low = v(g2a$k)[0] - 0.95 * v(vbat)[0]
  let g2b_low = v(g2b$k)[0] - 0.95 * v(vbat)[0]
  if g1n_low < 0 or g1p_high > 0 or g2a_low < 0 or g2b_low < 0
    echo "error: the driver is not in resonance"
    quit 1
  end
  if vecmin(v(vc$k)) > -0.99 or vecmax(v(vc$k)) < 0.99
    echo "error: the sweep did not reach +/-1 V"
    quit 1
  end

  * resistance of switch 1
  let rsw1 = (v(lx1$k) - v(vc$k)) / i(vsense1$k)
  let near_zero = abs(v(vc$k)) le 0.3
  let full_swing = abs(v(vc$k)) le 1.0
  let rsw1_max_near_zero_ohm = max(rsw1_max_near_zero_ohm, vecmax(rsw1 * near_zero))
  let rsw1_max_ohm = max(rsw1_max_ohm, vecmax(rsw1 * full_swing))
  let rsw1_min_ohm = min(rsw1_min_ohm, vecmin(rsw1))

  * current through the off switch 2
  let sw2_off_current_na = max(sw2_off_current_na, vecmax(abs(i(vsense2$k))) * 1e9)

  * junctions on lx and vc, anode less cathode
  let nmos_drain = vecmax(v(vc$k) - v(lx1$k))
  let pmos_drain = vecmax(v(lx1$k) - v(vbat))
  let well = vecmax(v(vc$k) - v(vbat))
  let sw2_drain = vecmax(v(lx2$k) - v(vbat))
  let sw2_mid = vecmax(mid$k - v(vbat))
  let forward = max(max(nmos_drain, pmos_drain), max(well, max(sw2_drain, sw2_mid)))
  let junction_forward_mv = max(junction_forward_mv, 1000 * forward)

  * gate to channel and body
  let stress_n = max(vecmax(abs(v(g1n$k) - v(vc$k))), vecmax(abs(v(g1n$k) - v(lx1$k))))
  let stress_p = max(max(vecmax(abs(v(g1p$k) - v(vc$k))), vecmax(abs(v(g1p$k) - v(lx1$k)))), vecmax(abs(v(g1p$k) - v(vbat))))
  let stress_a = max(vecmax(abs(v(g2a$k) - v(vbat))), vecmax(abs(v(g2a$k) - mid$k)))
  let stress_b = max(max(vecmax(abs(v(g2b$k) - v(lx2$k))), vecmax(abs(v(g2b$k) - mid$k))), vecmax(abs(v(g2b$k) - v(vbat))))
  let gate_stress_v = max(gate_stress_v, max(max(stress_n, stress_p), max(stress_a, stress_b)))
end

echo "rsw1_max_near_zero_ohm = $&rsw1_max_near_zero_ohm"
echo "rsw1_max_ohm = $&rsw1_max_ohm"
echo "rsw1_min_ohm = $&rsw1_min_ohm"
echo "sw2_off_current_na = $&sw2_off_current_na"
echo "junction_forward_mv = $&junction_forward_mv"
echo "gate_stress_v = $&gate_stress_v"
.endc
.end
