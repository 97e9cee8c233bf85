one charging event of the core without its zero-crossing detector, for the model's parameters

.param delay_code = 4
.param osc_code = 8
.param delay_bit0 = {delay_code - 2 * floor(delay_code / 2)}
.param delay_bit1 = {floor(delay_code / 2) - 2 * floor(delay_code / 4)}
.param delay_bit2 = {floor(delay_code / 4) - 2 * floor(delay_code / 8)}
.param osc_bit0 = {osc_code - 2 * floor(osc_code / 2)}
.param osc_bit1 = {floor(osc_code / 2) - 2 * floor(osc_code / 4)}
.param osc_bit2 = {floor(osc_code / 4) - 2 * floor(osc_code / 8)}
.param osc_bit3 = {floor(osc_code / 8) - 2 * floor(osc_code / 16)}

* coil current at the switch, chosen so that it ends about ten det_clk cycles after the start
* delay and well inside the charge timer
.param flow = {450n + 110n * delay_code}
.param coil_start = {vbat * flow / 7.2m}
.param t_charge = 300n
.param t_release = {t_charge + flow + 100n}

* supplies, one a block so that each block's energy is read apart
vsupply vdd 0 {vdd}
vlogic vbl 0 {vbat}
vbattery battery 0 {vbat}
rbattery battery vbat 10
vring ring_bat 0 {vbat}
vring_vdd ring_vdd 0 {vdd}
vdetector det_bat 0 {vbat}
vtimer timer_bat 0 {vbat}

* reference, its diode on a supply of its own because the zero-crossing detector carries it
vreference ref_vdd 0 {vdd}
ireference iref 0 10n
xreference iref iref ref_vdd ref_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code pins
vdelay0 delay_code0 0 {vdd * delay_bit0}
vdelay1 delay_code1 0 {vdd * delay_bit1}
vdelay2 delay_code2 0 {vdd * delay_bit2}
vosc0 osc_code0 0 {vdd * osc_bit0}
vosc1 osc_code1 0 {vdd * osc_bit1}
vosc2 osc_code2 0 {vdd * osc_bit2}
vosc3 osc_code3 0 {vdd * osc_bit3}

* charge from the sequencer's output bridge
vcharge charge_ideal 0 pwl(0 0 {t_charge - 0.5n} 0 {t_charge + 0.5n} {vdd} {t_release - 0.5n} {vdd} {t_release + 0.5n} 0)
rcharge charge_ideal charge 3k

* coil and tank
* The operating point runs coil_start through the coil into a current source on vc. The
* source steps off at 200 ns, so vc rises through zero just before charge rises.
lcoil coil lx 7.2m
rcoil coil 0 44.4
ctank vc 0 1.4n
cpad_lx lx 0 1p
cpad_vc vc 0 1p
istart vc 0 pwl(0 {coil_start} 200n {coil_start} 201n 0)

* blocks, wired as in the core
xswitch1 lx vc g1n g1p vbat 0 switch1
xswitch2 lx vbat g2a g2b 0 switch2
xdriver charge timeout vdd_ok g1n g1p g2a g2b sw2_on sw2_on_lv vdd vbl 0 switch_driver
xmonitor vdd vbl vdd_ok 0 supply_monitor
xring sw2_on delay_code0 delay_code1 delay_code2 osc_code0 osc_code1 osc_code2 osc_code3 iref det_clk
+ ring_vdd ring_bat 0 ring_osc
xdetector lx det_bat det_clk sw2_on done vdd 0 vbat_detector
xtimer sw2_on timeout timeout_lv vdd timer_bat 0 charge_timer
cjunction_vc vc vbat 150f
xdsub_switch1 0 vbat sky130_fd_pr__model__parasitic__diode_ps2dn area=311 perim=82

* wire loads of the core and pins of the sequencer
cwire_g1n g1n 0 20f
cwire_g1p g1p 0 20f
cwire_g2a g2a 0 15f
cwire_g2b g2b 0 15f
cwire_sw2_on sw2_on 0 15f
cwire_det_clk det_clk 0 8f
cwire_timeout timeout 0 5f
cwire_vdd_ok vdd_ok 0 5f
cwire_lx lx 0 50f
cwire_vc vc 0 30f
cpin_done done 0 2f
cpin_timeout timeout_lv 0 2f
cpin_sw2_on sw2_on_lv 0 2f

* start at delay code 0, switch 2's gate stepped into the driver's sw2_on stage
.subckt start_case g2a_source delay0 delay1 delay2 code0 code1 code2 code3 en clk timeout vdd vbat
rgate g2a_source g2a 500
cgate g2a 0 10f
xop en g2a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
xon en g2a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.88 ps=2.88
cwire en 0 15f
ireference iref 0 10n
xreference iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring en delay0 delay1 delay2 code0 code1 code2 code3 iref clk vdd vbat 0 ring_osc
xdet lx vbat clk en done vdd 0 vbat_detector
xtimer en timeout timeout_lv vdd vbat 0 charge_timer
vlx lx_source vbat 70m
rlx lx_source lx 350
clx lx 0 1p
cwire_clk clk 0 8f
cwire_timeout timeout 0 5f
cpin_done done 0 2f
cpin_timeout timeout_lv 0 2f
.ends start_case

vcase_vdd case_vdd 0 {vdd}
vcase_bat case_bat 0 {vbat}
vstart_gate start_gate 0 pwl(0 {vbat} 200n {vbat} 202n 0 300n 0 302n {vbat})
xstart start_gate 0 0 0 osc_code0 osc_code1 osc_code2 osc_code3 start_en start_clk start_timeout
+ case_vdd case_bat start_case

* charge timer, switch 2 held on until it fires
.subckt timer_case g2a_source en timeout vdd vbat
rgate g2a_source g2a 500
cgate g2a 0 10f
xop en g2a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
xon en g2a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.88 ps=2.88
cwire en 0 15f
xtimer en timeout timeout_lv vdd vbat 0 charge_timer
cwire_timeout timeout 0 5f
cpin_timeout timeout_lv 0 2f
.ends timer_case

vtimer_gate timer_gate 0 pwl(0 {vbat} 100n {vbat} 102n 0)
xheld timer_gate held_en held_timeout case_vdd case_bat timer_case

.control
set num_threads=1
tran 0.2n 2.8u 0 0.5n

let half_vdd = v(vdd)[0] / 2
let half_vbat = v(vbl)[0] / 2
let vbat_volts = v(vbl)[0]
let vdd_volts = v(vdd)[0]
let over = v(lx) - v(vbat)
let detector_over = v(lx) - v(det_bat)

* switch 1 with the operating point's coil current
meas tran drop1 find v(lx) at=150n
meas tran tank1 find v(vc) at=150n
meas tran current1 find i(lcoil) at=150n
if current1 < 50u
  echo "error: no coil current through switch 1"
  quit 1
end
let rsw1 = (drop1 - tank1) / current1

* switch edges of the event
let e_charge_rise = -1
let e_g1p_off = -1
let e_g1n_off = -1
let e_g2a_on = -1
let e_g2b_on = -1
let e_enable = -1
meas tran e_charge_rise when v(charge)=$&half_vdd rise=1
meas tran e_g1p_off when v(g1p)=$&half_vbat rise=1 from=250n
meas tran e_g1n_off when v(g1n)=$&half_vbat fall=1 from=250n
meas tran e_g2a_on when v(g2a)=$&half_vbat fall=1 from=250n
meas tran e_g2b_on when v(g2b)=$&half_vbat fall=1 from=250n
meas tran e_enable when v(sw2_on)=$&half_vbat rise=1
if e_charge_rise < 0 or e_g1p_off < 0 or e_g1n_off < 0 or e_g2a_on < 0 or e_g2b_on < 0 or e_enable < 0
  echo "error: an edge of switch 2 closing was not found"
  quit 1
end
* switch 2 conducts once both series gates are low
let e_sw1_off = e_g1p_off
if e_g1n_off > e_sw1_off
  let e_sw1_off = e_g1n_off
end
let e_sw2_on = e_g2a_on
if e_g2b_on > e_sw2_on
  let e_sw2_on = e_g2b_on
end

* switch 2 in circuit, 150 ns after it closed
let e_sample = e_sw2_on + 150n
meas tran drop2 find over at=$&e_sample
meas tran current2 find i(lcoil) at=$&e_sample
if current2 < 50u
  echo "error: no coil current through switch 2"
  quit 1
end
let rsw2 = drop2 / current2

* opening, charge falling
let e_charge_fall = -1
let e_g2a_off = -1
let e_g2b_off = -1
let e_g1n_on = -1
let e_disable = -1
meas tran e_charge_fall when v(charge)=$&half_vdd fall=1
meas tran e_g2a_off when v(g2a)=$&half_vbat rise=1 from=$&e_sw2_on
meas tran e_g2b_off when v(g2b)=$&half_vbat rise=1 from=$&e_sw2_on
meas tran e_disable when v(sw2_on)=$&half_vbat fall=1 from=$&e_sw2_on
if e_charge_fall < 0 or e_g2a_off < 0 or e_g2b_off < 0 or e_disable < 0
  echo "error: an edge of switch 2 opening was not found"
  quit 1
end
* a series switch opens with its first gate
let e_sw2_off = e_g2a_off
if e_g2b_off < e_sw2_off
  let e_sw2_off = e_g2b_off
end
* only the nmos conducts near V_C = 0, so its gate times the closing
meas tran e_g1n_on when v(g1n)=$&half_vbat rise=1 from=$&e_sw2_off
if e_g1n_on < 0
  echo "error: switch 1 did not close after the event"
  quit 1
end

* the charge timer must not end this window
meas tran timeout_peak max v(timeout) from=250n to=2.4u
if timeout_peak > half_vbat
  echo "error: the charge timer fired inside the event"
  quit 1
end

* det_clk, the first and steady edges, with lx still above vbat
let e_clock1 = -1
let e_clock2 = -1
let e_clock7 = -1
meas tran e_clock1 when v(det_clk)=$&half_vbat rise=1
meas tran e_clock2 when v(det_clk)=$&half_vbat rise=2
meas tran e_clock7 when v(det_clk)=$&half_vbat rise=7
if e_clock1 < e_enable or e_clock2 < e_clock1 or e_clock7 < e_clock2
  echo "error: the ring did not run in the event"
  quit 1
end
meas tran over7 find detector_over at=$&e_clock7
if over7 < 5m
  echo "error: lx was within 5 mV of vbat before the seventh det_clk edge"
  quit 1
end
let ring_freq = 5 / (e_clock7 - e_clock2)
meas tran ring_charge integ i(vring) from=$&e_clock2 to=$&e_clock7
meas tran detector_charge integ i(vdetector) from=$&e_clock2 to=$&e_clock7
let ring_cycle_energy = -ring_charge * vbat_volts / 5
let detector_cycle_energy = -detector_charge * vbat_volts / 5

* decision, the deciding edge is the last det_clk edge before done
let e_done = -1
meas tran e_done when v(done)=$&half_vdd rise=1
if e_done < e_clock7 or e_done > e_charge_fall
  echo "error: done did not rise between the seventh det_clk edge and charge falling"
  quit 1
end
let e_edge = -1
meas tran e_edge when v(det_clk)=$&half_vbat rise=last from=$&e_clock2 to=$&e_done
if e_edge < e_clock2
  echo "error: the deciding det_clk edge was not found"
  quit 1
end
meas tran over_edge find detector_over at=$&e_edge

* det_clk cycles while sw2_on was high
let points = length(time)
let clock_high = v(det_clk) gt half_vbat
let clock_rises = (clock_high[1,points - 1] - clock_high[0,points - 2]) gt 0
let later_time = time[1,points - 1]
let enabled = (later_time gt e_enable) * (later_time lt e_disable)
let window_cycles = mean(clock_rises * enabled) * (points - 1)

* energy of the event less each supply's idle current
* Idle currents are taken before the event, while istart holds vc still. After it the tank
* rings on the coil's remaining current and moves switch 1's gate and junction charge.
let e_from = e_charge_rise - 50n
let e_to = e_g1n_on + 400n
if e_to > 2.8u
  echo "error: the event did not end inside the run"
  quit 1
end
let span = e_to - e_from
meas tran q_logic integ i(vlogic) from=$&e_from to=$&e_to
meas tran q_supply integ i(vsupply) from=$&e_from to=$&e_to
meas tran q_ring integ i(vring) from=$&e_from to=$&e_to
meas tran q_ring_vdd integ i(vring_vdd) from=$&e_from to=$&e_to
meas tran q_detector integ i(vdetector) from=$&e_from to=$&e_to
meas tran q_timer integ i(vtimer) from=$&e_from to=$&e_to
meas tran idle_logic avg i(vlogic) from=50n to=190n
meas tran idle_supply avg i(vsupply) from=50n to=190n
meas tran idle_ring avg i(vring) from=50n to=190n
meas tran idle_ring_vdd avg i(vring_vdd) from=50n to=190n
meas tran idle_detector avg i(vdetector) from=50n to=190n
meas tran idle_timer avg i(vtimer) from=50n to=190n
meas tran idle_battery avg i(vbattery) from=50n to=190n
let driver_vbat = -(q_logic - idle_logic * span) * vbat_volts
let driver_vdd = -(q_supply - idle_supply * span) * vdd_volts
let timer_vbat = -(q_timer - idle_timer * span) * vbat_volts
let ring_vdd = -(q_ring_vdd - idle_ring_vdd * span) * vdd_volts
let clocked_vbat = -(q_ring + q_detector - (idle_ring + idle_detector) * span) * vbat_volts
let clocked_overhead = clocked_vbat - window_cycles * (ring_cycle_energy + detector_cycle_energy)

* start delay at code 0, and the timer's length
let s_enable = -1
let s_clock = -1
meas tran s_enable when v(start_en)=$&half_vbat rise=1
meas tran s_clock when v(start_clk)=$&half_vbat rise=1
if s_enable < 0 or s_clock < s_enable
  echo "error: no det_clk edge at delay code 0"
  quit 1
end
let t_enable = -1
let t_fired = -1
meas tran t_enable when v(held_en)=$&half_vbat rise=1
meas tran t_fired when v(held_timeout)=$&half_vbat rise=1
if t_enable < 0 or t_fired < t_enable
  echo "error: the held charge timer did not fire"
  quit 1
end

let rsw1_ohm = rsw1
let rsw2_ohm = rsw2
let charge_to_sw2_on_ns = 1e9 * (e_sw2_on - e_charge_rise)
let close_delay_ns = 1e9 * (e_sw2_on - e_sw1_off)
let done_to_sw2_off_ns = 1e9 * (e_sw2_off - e_charge_fall)
let return_gap_ns = 1e9 * (e_g1n_on - e_sw2_off)
let start_delay_ns_code0 = 1e9 * (s_clock - s_enable)
let start_delay_ns = 1e9 * (e_clock1 - e_enable)
let ring_freq_mhz = 1e-6 * ring_freq
let ring_energy_pj_per_cycle = 1e12 * ring_cycle_energy
let det_energy_pj_per_cycle = 1e12 * detector_cycle_energy
let det_decision_delay_ns = 1e9 * (e_done - e_edge)
let det_lx_minus_vbat_at_decision_mv = 1e3 * over_edge
let det_clk_cycles_in_window = window_cycles
let timer_us = 1e6 * (t_fired - t_enable)
let driver_energy_vbat_pj = 1e12 * driver_vbat
let driver_energy_vdd_pj = 1e12 * driver_vdd
let timer_energy_pj = 1e12 * timer_vbat
let ring_enable_energy_vdd_pj = 1e12 * ring_vdd
let clocked_overhead_pj = 1e12 * clocked_overhead
let ring_vdd_static_na = -1e9 * idle_ring_vdd
let core_static_vdd_na = -1e9 * idle_supply
let driver_static_vbat_na = -1e9 * idle_logic
let ring_static_vbat_na = -1e9 * idle_ring
let det_static_vbat_na = -1e9 * idle_detector
let timer_static_vbat_na = -1e9 * idle_timer
let switch_static_vbat_na = -1e9 * idle_battery

echo "rsw1_ohm = $&rsw1_ohm"
echo "rsw2_ohm = $&rsw2_ohm"
echo "charge_to_sw2_on_ns = $&charge_to_sw2_on_ns"
echo "close_delay_ns = $&close_delay_ns"
echo "done_to_sw2_off_ns = $&done_to_sw2_off_ns"
echo "return_gap_ns = $&return_gap_ns"
echo "start_delay_ns_code0 = $&start_delay_ns_code0"
echo "start_delay_ns = $&start_delay_ns"
echo "ring_freq_mhz = $&ring_freq_mhz"
echo "ring_energy_pj_per_cycle = $&ring_energy_pj_per_cycle"
echo "det_energy_pj_per_cycle = $&det_energy_pj_per_cycle"
echo "det_decision_delay_ns = $&det_decision_delay_ns"
echo "det_lx_minus_vbat_at_decision_mv = $&det_lx_minus_vbat_at_decision_mv"
echo "det_clk_cycles_in_window = $&det_clk_cycles_in_window"
echo "timer_us = $&timer_us"
echo "driver_energy_vbat_pj = $&driver_energy_vbat_pj"
echo "driver_energy_vdd_pj = $&driver_energy_vdd_pj"
echo "timer_energy_pj = $&timer_energy_pj"
echo "ring_enable_energy_vdd_pj = $&ring_enable_energy_vdd_pj"
echo "clocked_overhead_pj = $&clocked_overhead_pj"
echo "ring_vdd_static_na = $&ring_vdd_static_na"
echo "core_static_vdd_na = $&core_static_vdd_na"
echo "driver_static_vbat_na = $&driver_static_vbat_na"
echo "ring_static_vbat_na = $&ring_static_vbat_na"
echo "det_static_vbat_na = $&det_static_vbat_na"
echo "timer_static_vbat_na = $&timer_static_vbat_na"
echo "switch_static_vbat_na = $&switch_static_vbat_na"
.endc
.end
