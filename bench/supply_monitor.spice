supply monitor at power-up, battery attach and loss of vdd

* vdd ramp with the battery present
vdd1 vdd1 0 pwl(0 0 1u 0 11u {vdd})
vlogic1 vbl1 0 {vbat}
vbattery1 battery1 0 {vbat}
rbattery1 battery1 vbat1 10
xmon1 vdd1 vbl1 ok1 0 supply_monitor
xdrv1 charge1 0 ok1 g1n1 g1p1 g2a1 g2b1 on1 onlv1 vdd1 vbl1 0 switch_driver
xsa1 lx1 vc1 g1n1 g1p1 vbl1 0 switch1
cjunction_vc1 vc1 vbl1 150f
xsb1 lx1 vbat1 g2a1 g2b1 0 switch2
rcharge1 charge1 0 1k
lcoil1 coil1 lx1 7.2m
rcoil1 coil1 0 44.4
ctank1 vc1 0 1.4n
clx1 lx1 0 1.3p
con1 on1 0 30f
conlv1 onlv1 0 10f

* battery attach with vdd at 0
vdd2 vdd2 0 0
vlogic2 vbl2 0 pwl(0 0 1u 0 2u {vbat})
vbattery2 battery2 0 pwl(0 0 1u 0 2u {vbat})
rbattery2 battery2 vbat2 10
xmon2 vdd2 vbl2 ok2 0 supply_monitor
xdrv2 charge2 0 ok2 g1n2 g1p2 g2a2 g2b2 on2 onlv2 vdd2 vbl2 0 switch_driver
xsa2 lx2 vc2 g1n2 g1p2 vbl2 0 switch1
cjunction_vc2 vc2 vbl2 150f
xsb2 lx2 vbat2 g2a2 g2b2 0 switch2
rcharge2 charge2 0 1k
lcoil2 coil2 lx2 7.2m
rcoil2 coil2 0 44.4
ctank2 vc2 0 1.4n
clx2 lx2 0 1.3p
con2 on2 0 30f
conlv2 onlv2 0 10f

* vdd lost while switch 2 is on, charge following vdd down
vdd3 vdd3 0 pwl(0 {vdd} 600n {vdd} 1600n 0)
vcharge3 charge3_src 0 pwl(0 0 300n 0 301n {vdd} 600n {vdd} 1600n 0)
rcharge3 charge3_src charge3 1k
vlogic3 vbl3 0 {vbat}
vbattery3 battery3 0 {vbat}
rbattery3 battery3 vbat3 10
xmon3 vdd3 vbl3 ok3 0 supply_monitor
xdrv3 charge3 0 ok3 g1n3 g1p3 g2a3 g2b3 on3 onlv3 vdd3 vbl3 0 switch_driver
xsa3 lx3 vc3 g1n3 g1p3 vbl3 0 switch1
cjunction_vc3 vc3 vbl3 150f
xsb3 lx3 vbat3 g2a3 g2b3 0 switch2
lcoil3 coil3 lx3 7.2m
rcoil3 coil3 0 44.4
ctank3 vc3 0 1.4n
clx3 lx3 0 1.3p
istart3 vc3 0 pwl(0 0.2m 200n 0.2m 201n 0)
con3 on3 0 30f
conlv3 onlv3 0 10f

* monitor alone with vdd present
vdd4 vdd4 0 {vdd}
vlogic4 vbl4 0 {vbat}
xmon4 vdd4 vbl4 ok4 0 supply_monitor
cok4 ok4 0 5f

* level shifter preset on
.ic v(xdrv1.request)={vbat} v(xdrv1.request_b)=0

.control
set num_threads=1
tran 0.2n 20u

* charge drawn out of the battery, each case
let out1 = -(i(vlogic1) + i(vbattery1))
let out2 = -(i(vlogic2) + i(vbattery2))
let out3 = -(i(vlogic3) + i(vbattery3))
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

* thresholds
let ok_half = v(vbl1)[0] / 2
let t_ok_rise = -1
let t_shift_reset = -1
let t_ok_fall = -1
let t_sw2_open = -1
meas tran t_ok_rise when v(ok1)=$&ok_half rise=1
meas tran t_shift_reset when v(xdrv1.request)=$&ok_half fall=1
meas tran t_ok_fall when v(ok3)=$&ok_half fall=1
meas tran t_sw2_open when v(g2a3)=$&ok_half rise=1 from=310n
if t_ok_rise < 0 or t_shift_reset < 0 or t_ok_fall < 0 or t_sw2_open < 0
  echo "error: a threshold crossing was not found"
  quit 1
end
let vdd_ok_rise_v = -1
let vdd_shift_reset_v = -1
let vdd_ok_fall_v = -1
let vdd_sw2_open_v = -1
meas tran vdd_ok_rise_v find v(vdd1) at=$&t_ok_rise
meas tran vdd_shift_reset_v find v(vdd1) at=$&t_shift_reset
meas tran vdd_ok_fall_v find v(vdd3) at=$&t_ok_fall
meas tran vdd_sw2_open_v find v(vdd3) at=$&t_sw2_open
let ok_attach_max = 0
meas tran ok_attach_max max v(ok2)
let vdd_ok_at_attach_v = ok_attach_max

* lx after vdd loss, which switch 1 no longer ties to vc
let lx_below_vc = vecmax(v(vc3) - v(lx3))
let lx_lowest = vecmin(v(lx3))
let lx_below_vc_vdd_loss_mv = lx_below_vc * 1000
let lx_lowest_vdd_loss_mv = lx_lowest * 1000
let sw2_gate_to_lx_vdd_loss_v = vecmax(v(g2b3) - v(lx3))

* monitor drain with vdd present
let i_monitor = 0
meas tran i_monitor avg i(vlogic4) from=15u to=20u
let monitor_drain_na = -i_monitor * 1e9

echo "battery_charge_powerup_pc = $&battery_charge_powerup_pc"
echo "battery_charge_attach_pc = $&battery_charge_attach_pc"
echo "battery_charge_vdd_loss_pc = $&battery_charge_vdd_loss_pc"
echo "battery_charge_pc = $&battery_charge_pc"
echo "lx_below_vc_vdd_loss_mv = $&lx_below_vc_vdd_loss_mv"
echo "lx_lowest_vdd_loss_mv = $&lx_lowest_vdd_loss_mv"
echo "sw2_gate_to_lx_vdd_loss_v = $&sw2_gate_to_lx_vdd_loss_v"
echo "vdd_ok_rise_v = $&vdd_ok_rise_v"
echo "vdd_shift_reset_v = $&vdd_shift_reset_v"
echo "vdd_ok_fall_v = $&vdd_ok_fall_v"
echo "vdd_sw2_open_v = $&vdd_sw2_open_v"
echo "vdd_ok_at_attach_v = $&vdd_ok_at_attach_v"
echo "monitor_drain_na = $&monitor_drain_na"
.endc
.end
