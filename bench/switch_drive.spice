switch driver, level shifter and switches with the coil

* supplies
vdd vdd 0 {vdd}
vlogic vbl 0 {vbat}
vbattery battery 0 {vbat}
rbattery battery vbat 10

* controls from the sequencer, charge timer and supply monitor
vcharge charge_src 0 pwl(0 0 300n 0 301n {vdd} 1000n {vdd} 1001n 0 4000n 0 4001n {vdd} 5000n {vdd} 5001n 0 6000n 0 6001n {vdd} 7500n {vdd} 7501n 0)
rcharge charge_src charge 1k
vtimeout timeout_src 0 pwl(0 0 4300n 0 4301n {vbat} 4700n {vbat} 4701n 0)
rtimeout timeout_src timeout 1k
vok ok_src 0 pwl(0 {vbat} 6300n {vbat} 6301n 0 7000n 0 7001n {vbat})
rok ok_src vdd_ok 1k

* blocks under test
xdrv charge timeout vdd_ok g1n g1p g2a g2b sw2_on sw2_on_lv vdd vbl 0 switch_driver
xs1 lx vc g1n g1p vbl 0 switch1
cjunction_vc vc vbl 150f
xs2 lx vbat g2a g2b 0 switch2

* loads of the state outputs
csw2 sw2_on 0 30f
csw2lv sw2_on_lv 0 10f

* coil and tank
* The operating point runs 0.2 mA through the coil into a current source on vc.
* The source steps off at 200 ns, so vc rises through zero about 100 ns later.
lcoil coil lx 7.2m
rcoil coil 0 44.4
ctank vc 0 1.4n
clx lx 0 1.3p
istart vc 0 pwl(0 0.2m 200n 0.2m 201n 0)

* static resistance at 200 uA
vtbat tbat 0 {vbat}
vtvc_pos tvc_pos 0 0.5
vtvc_neg tvc_neg 0 -0.5
it1 0 tlx1 200u
xt1 tlx1 0 tbat 0 tbat 0 switch1
cjunction_t1 0 tbat 150f
it2 0 tlx2 200u
xt2 tlx2 tvc_pos tbat 0 tbat 0 switch1
cjunction_t2 tvc_pos tbat 150f
it3 0 tlx3 200u
xt3 tlx3 tvc_neg tbat 0 tbat 0 switch1
cjunction_t3 tvc_neg tbat 150f
it4 0 tlx4 200u
xt4 tlx4 tbat 0 0 0 switch2

* idle set, tank at rest
vidle_logic ibl 0 {vbat}
vidle_battery ibat 0 {vbat}
vidle_ok iok 0 {vbat}
xidrv 0 0 iok ig1n ig1p ig2a ig2b isw2_on isw2_on_lv vdd ibl 0 switch_driver
xis1 ilx ivc ig1n ig1p ibl 0 switch1
cjunction_ivc ivc ibl 150f
xis2 ilx ibat ig2a ig2b 0 switch2
rivc ivc 0 44.4
cisw2 isw2_on 0 30f
cisw2lv isw2_on_lv 0 10f

.control
set num_threads=1
tran 0.1n 8u 0 0.5n

let lx_over = v(lx) - v(vbat)
let vbat_half = v(vbl)[0] / 2

* first event, ended by charge
let t_g1p_off = -1
let t_g1n_off = -1
let t_g2a_on = -1
let t_g2b_on = -1
meas tran t_g1p_off when v(g1p)=$&vbat_half rise=1 from=300n
meas tran t_g1n_off when v(g1n)=$&vbat_half fall=1 from=300n
meas tran t_g2a_on when v(g2a)=$&vbat_half fall=1 from=300n
meas tran t_g2b_on when v(g2b)=$&vbat_half fall=1 from=300n
let t_sw1_off = max(t_g1p_off, t_g1n_off)
let t_sw2_on = min(t_g2a_on, t_g2b_on)
let t_sw1off_to_sw2on_ns = (t_sw2_on - t_sw1_off) * 1e9
let t_charge_to_sw2on_ns = (t_sw2_on - 300.5e-9) * 1e9
let lx_at_close = -9
meas tran lx_at_close find lx_over at=$&t_sw2_on
let lx_minus_vbat_at_close_mv = lx_at_close * 1000

let dv_sw2 = 0
let i_sw2 = 0
let t_r = t_sw2_on + 150n
meas tran dv_sw2 find lx_over at=$&t_r
meas tran i_sw2 find i(lcoil) at=$&t_r
let rsw2_in_circuit_ohm = dv_sw2 / i_sw2

let t_g2a_off = -1
let t_g2b_off = -1
let t_g1p_on = -1
let t_g1n_on = -1
meas tran t_g2a_off when v(g2a)=$&vbat_half rise=1 from=1000n
meas tran t_g2b_off when v(g2b)=$&vbat_half rise=1 from=1000n
meas tran t_g1p_on when v(g1p)=$&vbat_half fall=1 from=1000n
meas tran t_g1n_on when v(g1n)=$&vbat_half rise=1 from=1000n
let t_sw2_off = max(t_g2a_off, t_g2b_off)
* only the nmos conducts near V_C = 0, so its gate times the closing
let t_sw1_on = t_g1n_on
let t_sw2off_to_sw1on_ns = (t_sw1_on - t_sw2_off) * 1e9
let t_charge_to_sw2off_ns = (t_sw2_off - 1000.5e-9) * 1e9

* second event, ended by timeout
let u_g2a_off = -1
let u_g2b_off = -1
let u_g1p_on = -1
let u_g1n_on = -1
meas tran u_g2a_off when v(g2a)=$&vbat_half rise=1 from=4300n
meas tran u_g2b_off when v(g2b)=$&vbat_half rise=1 from=4300n
meas tran u_g1p_on when v(g1p)=$&vbat_half fall=1 from=4300n
meas tran u_g1n_on when v(g1n)=$&vbat_half rise=1 from=4300n
let u_sw2_off = max(u_g2a_off, u_g2b_off)
let u_sw1_on = u_g1n_on
let t_timeout_sw2off_to_sw1on_ns = (u_sw1_on - u_sw2_off) * 1e9
let t_timeout_to_sw2off_ns = (u_sw2_off - 4300.5e-9) * 1e9

* third event, ended by vdd_ok, and switch 1 held open until vdd_ok returns
let w_g2a_off = -1
let w_g2b_off = -1
meas tran w_g2a_off when v(g2a)=$&vbat_half rise=1 from=6300n
meas tran w_g2b_off when v(g2b)=$&vbat_half rise=1 from=6300n
let w_sw2_off = max(w_g2a_off, w_g2b_off)
let t_vddok_to_sw2off_ns = (w_sw2_off - 6300.5e-9) * 1e9
let w_g1n_max = -9
let w_g1p_min = -9
meas tran w_g1n_max max v(g1n) from=6400n to=7000n
meas tran w_g1p_min min v(g1p) from=6400n to=7000n
let g1n_without_vddok_mv = w_g1n_max * 1000
let g1p_without_vddok_mv = w_g1p_min * 1000

* supply energy of the first event, less leakage
let q_vdd = 0
let q_vbat = 0
let q_vdd_idle = 0
let q_vbat_idle = 0
meas tran q_vdd integ i(vdd) from=250n to=1250n
meas tran q_vbat integ i(vlogic) from=250n to=1250n
meas tran q_vdd_idle integ i(vdd) from=2500n to=3500n
meas tran q_vbat_idle integ i(vlogic) from=2500n to=3500n
let gate_energy_vdd_pj = -(q_vdd - q_vdd_idle) * v(vdd)[0] * 1e12
let gate_energy_vbat_pj = -(q_vbat - q_vbat_idle) * v(vbl)[0] * 1e12
let gate_energy_pj = gate_energy_vdd_pj + gate_energy_vbat_pj

* idle drain of the set at rest
let i_logic = 0
let i_battery = 0
meas tran i_logic avg i(vidle_logic) from=7000n to=8000n
meas tran i_battery avg i(vidle_battery) from=7000n to=8000n
let idle_vbat_na = -(i_logic + i_battery) * 1e9

* lowest lx in the first return
let lx_min = 0
meas tran lx_min min v(lx) from=1000n to=2000n
let lx_min_return_mv = lx_min * 1000

let rsw1_ohm = v(tlx1)[length(v(tlx1)) - 1] / 200u
let rsw1_vc_pos_ohm = (v(tlx2)[length(v(tlx2)) - 1] - 0.5) / 200u
let rsw1_vc_neg_ohm = (v(tlx3)[length(v(tlx3)) - 1] + 0.5) / 200u
let rsw2_ohm = (v(tlx4)[length(v(tlx4)) - 1] - v(tbat)[0]) / 200u

* a failed measure keeps its preset
if t_g1p_off < 0 or t_g1n_off < 0 or t_g2a_on < 0 or t_g2b_on < 0 or t_g2a_off < 0 or t_g2b_off < 0 or t_g1n_on < 0
  echo "error: an edge of the first event was not found"
  quit 1
end
if u_g2a_off < 0 or u_g2b_off < 0 or u_g1n_on < 0 or w_g2a_off < 0 or w_g2b_off < 0 or w_g1n_max < -8 or w_g1p_min < -8
  echo "error: an edge of the timeout or vdd_ok event was not found"
  quit 1
end
if lx_at_close = -9 or i_sw2 = 0 or q_vbat = 0 or q_vdd = 0 or lx_min = 0
  echo "error: a level or charge was not measured"
  quit 1
end

echo "rsw1_ohm = $&rsw1_ohm"
echo "rsw1_vc_pos_ohm = $&rsw1_vc_pos_ohm"
echo "rsw1_vc_neg_ohm = $&rsw1_vc_neg_ohm"
echo "rsw2_ohm = $&rsw2_ohm"
echo "rsw2_in_circuit_ohm = $&rsw2_in_circuit_ohm"
echo "t_charge_to_sw2on_ns = $&t_charge_to_sw2on_ns"
echo "t_sw1off_to_sw2on_ns = $&t_sw1off_to_sw2on_ns"
echo "lx_minus_vbat_at_close_mv = $&lx_minus_vbat_at_close_mv"
echo "t_charge_to_sw2off_ns = $&t_charge_to_sw2off_ns"
echo "t_sw2off_to_sw1on_ns = $&t_sw2off_to_sw1on_ns"
echo "t_timeout_to_sw2off_ns = $&t_timeout_to_sw2off_ns"
echo "t_timeout_sw2off_to_sw1on_ns = $&t_timeout_sw2off_to_sw1on_ns"
echo "t_vddok_to_sw2off_ns = $&t_vddok_to_sw2off_ns"
echo "g1n_without_vddok_mv = $&g1n_without_vddok_mv"
echo "g1p_without_vddok_mv = $&g1p_without_vddok_mv"
echo "lx_min_return_mv = $&lx_min_return_mv"
echo "gate_energy_vdd_pj = $&gate_energy_vdd_pj"
echo "gate_energy_vbat_pj = $&gate_energy_vbat_pj"
echo "gate_energy_pj = $&gate_energy_pj"
echo "idle_vbat_na = $&idle_vbat_na"
.endc
.end
