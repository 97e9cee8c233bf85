powerup of the core: vdd ramp, battery attach with vdd at 0, vdd lost while charging


.include $ROOT/spice/rigtank_core.spice
.param t_stop = 20u

* vdd ramp with the battery present, every level-shifter latch preset on
vsupply1 vdd1 0 pwl(0 0 1u 0 11u {vdd})
vbattery1 battery1 0 {vbat}
rbattery1 battery1 vbat1 10
vcharge1 charge1 0 0
xcore1 lx1 vc1 vbat1 vdd1 0 iref1 zc1 arm1 charge1 done1 timeout1 on1 vdd1 0 0 0 0 vdd1 0 0 0 0 0 vdd1 rigtank_core
ireference1 iref1 0 10n
rreference1 iref1 0 1g
rarm1 arm1 0 3k
lcoil1 coil1 lx1 7.2m
rcoil1 coil1 0 44.4
ctank1 vc1 0 1.4n
cpad_lx1 lx1 0 1p
cpad_vc1 vc1 0 1p
.nodeset v(xcore1.xdriver.request)={vbat} v(xcore1.xdriver.request_b)=0

* battery attach in 1 us with vdd at 0
vsupply2 vdd2 0 0
vbattery2 battery2 0 pwl(0 0 1u 0 2u {vbat})
rbattery2 battery2 vbat2 10
vcharge2 charge2 0 0
xcore2 lx2 vc2 vbat2 vdd2 0 iref2 zc2 arm2 charge2 done2 timeout2 on2 vdd2 0 0 0 0 vdd2 0 0 0 0 0 vdd2 rigtank_core
ireference2 iref2 0 0
rreference2 iref2 0 1g
rarm2 arm2 0 3k
lcoil2 coil2 lx2 7.2m
rcoil2 coil2 0 44.4
ctank2 vc2 0 1.4n
cpad_lx2 lx2 0 1p
cpad_vc2 vc2 0 1p

* vdd falls in 1 us while switch 2 is on, charge following it down
* the source on vc holds 0.2 mA in the coil until charging starts
vsupply3 vdd3 0 pwl(0 {vdd} 600n {vdd} 1600n 0)
vbattery3 battery3 0 {vbat}
rbattery3 battery3 vbat3 10
vcharge3 charge3_source 0 pwl(0 0 300n 0 301n {vdd} 600n {vdd} 1600n 0)
rcharge3 charge3_source charge3 3k
xcore3 lx3 vc3 vbat3 vdd3 0 iref3 zc3 arm3 charge3 done3 timeout3 on3 vdd3 0 0 0 0 vdd3 0 0 0 0 0 vdd3 rigtank_core
* the reference is drawn from vdd and falls with it
ireference3 iref3 0 pwl(0 10n 600n 10n 1600n 0)
rreference3 iref3 0 1g
rarm3 arm3 0 3k
lcoil3 coil3 lx3 7.2m
rcoil3 coil3 0 44.4
ctank3 vc3 0 1.4n
cpad_lx3 lx3 0 1p
cpad_vc3 vc3 0 1p
istart3 vc3 0 pwl(0 0.2m 300n 0.2m 301n 0)

.control
set num_threads=1
tran 1n 20u 0 10n

* charge drawn out of each battery, discharge alone
let out1 = -i(vbattery1)
let out2 = -i(vbattery2)
let out3 = -i(vbattery3)
let drawn1 = (out1 + abs(out1)) / 2
let drawn2 = (out2 + abs(out2)) / 2
let drawn3 = (out3 + abs(out3)) / 2
let q1 = -1
let q2 = -1
let q3 = -1
meas tran q1 integ drawn1 from=0 to=20u
meas tran q2 integ drawn2 from=0 to=20u
meas tran q3 integ drawn3 from=0 to=20u
if q1 < 0 or q2 < 0 or q3 < 0
  echo "error: a battery charge was not measured"
  quit 1
end
let battery_charge_powerup_pc = q1 * 1e12
let battery_charge_attach_pc = q2 * 1e12
let battery_charge_vdd_loss_pc = q3 * 1e12
let battery_charge_pc = max(battery_charge_powerup_pc, max(battery_charge_attach_pc, battery_charge_vdd_loss_pc))

* coil current left after each case
let coil_current_end_ua = 1e6 * max(abs(i(lcoil1)[length(time) - 1]), max(abs(i(lcoil2)[length(time) - 1]), abs(i(lcoil3)[length(time) - 1])))

* lx after vdd loss, which switch 1 no longer ties to vc
let lx_below_vc = vecmax(v(vc3) - v(lx3))
let lx_lowest = vecmin(v(lx3))
let lx_below_vc_vdd_loss_mv = lx_below_vc * 1000
let lx_lowest_vdd_loss_mv = lx_lowest * 1000
let sw2_gate_to_lx_vdd_loss_v = vecmax(v(xcore3.g2b) - v(lx3))

echo "battery_charge_powerup_pc = $&battery_charge_powerup_pc"
echo "battery_charge_attach_pc = $&battery_charge_attach_pc"
echo "battery_charge_vdd_loss_pc = $&battery_charge_vdd_loss_pc"
echo "battery_charge_pc = $&battery_charge_pc"
echo "lx_below_vc_vdd_loss_mv = $&lx_below_vc_vdd_loss_mv"
echo "lx_lowest_vdd_loss_mv = $&lx_lowest_vdd_loss_mv"
echo "sw2_gate_to_lx_vdd_loss_v = $&sw2_gate_to_lx_vdd_loss_v"
echo "coil_current_end_ua = $&coil_current_end_ua"
.endc
.end
