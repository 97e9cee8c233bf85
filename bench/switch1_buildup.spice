tank build-up from rest through switch 1 and through a plain resistor, energy balance

* supplies
vdd vdd 0 {vdd}
vbattery battery 0 {vbat}
rbattery battery vbat 10

* controls held in resonance
vcharge charge_src 0 0
rcharge charge_src charge 1k
vtimeout timeout_src 0 0
rtimeout timeout_src timeout 1k

* switch 1 on through its driver, switch 2 off on lx
xmon vdd vbat vdd_ok 0 supply_monitor
xdrv charge timeout vdd_ok g1n g1p g2a g2b sw2_on sw2_on_lv vdd vbat 0 switch_driver
xs1 lx1 vc g1n g1p vbat 0 switch1
cjunction_vc vc vbat 150f
xs2 lx vbat g2a g2b 0 switch2
vsense lx lx1 0
csw2 sw2_on 0 30f
csw2lv sw2_on_lv 0 10f

* coil driven by the field, and the tank
vemf emf 0 sin(0 60m 50k)
rcoil emf coil 44.4
lcoil coil lx 7.2m
ctank vc 0 1.4n

* the same tank through a resistor, set to R_SW1 below
rcoil_r emf coil_r 44.4
lcoil_r coil_r lx_r 7.2m
rplain lx_r vc_r 20
ctank_r vc_r 0 1.4n
cjunction_r vc_r vbat 150f

* switch 1 at V_C = 0 on the driver's gate levels, for R_SW1
xtest test 0 g1n g1p vbat 0 switch1
itest 0 test 100u

.control
set num_threads=1

* resistance at the operating point
op
let buildup_rsw1_ohm = v(test) / 100u
if buildup_rsw1_ohm < 1 or buildup_rsw1_ohm > 500
  echo "error: switch 1 is not on at the operating point"
  quit 1
end
alter rplain = $&buildup_rsw1_ohm
set rsw1 = $&buildup_rsw1_ohm

* the step limit decides whether the balance is the circuit's
tran 1n 65u 0 50n

* power from the field, in the coil's resistance and in each switch
let p_emf = v(emf) * i(lcoil)
let p_esr = 44.4 * i(lcoil) * i(lcoil)
let p_switch = (v(lx1) - v(vc)) * i(vsense)
let p_emf_r = v(emf) * i(lcoil_r)
let p_esr_r = 44.4 * i(lcoil_r) * i(lcoil_r)
let p_plain = (v(lx_r) - v(vc_r)) * i(lcoil_r)
let e_emf = 0
let e_esr = 0
let e_switch = 0
let e_emf_r = 0
let e_esr_r = 0
let e_plain = 0
meas tran e_emf integ p_emf from=0 to=65u
meas tran e_esr integ p_esr from=0 to=65u
meas tran e_switch integ p_switch from=0 to=65u
meas tran e_emf_r integ p_emf_r from=0 to=65u
meas tran e_esr_r integ p_esr_r from=0 to=65u
meas tran e_plain integ p_plain from=0 to=65u
if e_emf = 0 or e_esr = 0 or e_switch = 0 or e_emf_r = 0 or e_esr_r = 0 or e_plain = 0
  echo "error: an energy was not measured"
  quit 1
end

* stored at the end, the well junction counted with the tank capacitor
let last = length(time) - 1
let c_total = 1.4n + 150f
let e_stored = 0.5 * c_total * v(vc)[last] ^ 2 + 0.5 * 7.2m * i(lcoil)[last] ^ 2
let e_stored_r = 0.5 * c_total * v(vc_r)[last] ^ 2 + 0.5 * 7.2m * i(lcoil_r)[last] ^ 2

let buildup_emf_pj = e_emf * 1e12
let buildup_stored_pj = e_stored * 1e12
let buildup_balance_pj = (e_emf - e_esr - e_stored) * 1e12
let buildup_switch_pj = e_switch * 1e12
let buildup_balance_error_pct = 100 * (buildup_balance_pj - buildup_switch_pj) / buildup_switch_pj
let buildup_resistor_balance_pj = (e_emf_r - e_esr_r - e_stored_r) * 1e12
let buildup_resistor_pj = e_plain * 1e12
let buildup_resistor_error_pct = 100 * (buildup_resistor_balance_pj - buildup_resistor_pj) / buildup_resistor_pj
let buildup_coil_current_ua = 1e6 * vecmax(abs(i(lcoil)))
let buildup_steps = length(time)

echo "buildup_rsw1_ohm = $rsw1"
echo "buildup_emf_pj = $&buildup_emf_pj"
echo "buildup_stored_pj = $&buildup_stored_pj"
echo "buildup_coil_current_ua = $&buildup_coil_current_ua"
echo "buildup_balance_pj = $&buildup_balance_pj"
echo "buildup_switch_pj = $&buildup_switch_pj"
echo "buildup_balance_error_pct = $&buildup_balance_error_pct"
echo "buildup_resistor_balance_pj = $&buildup_resistor_balance_pj"
echo "buildup_resistor_pj = $&buildup_resistor_pj"
echo "buildup_resistor_error_pct = $&buildup_resistor_error_pct"
echo "buildup_steps = $&buildup_steps"
.endc
.end
