switch driver timing into the gates of both switches

.include $ROOT/spice/switch1.spice
.include $ROOT/spice/switch2.spice

vdd vdd 0 {vdd}
vlogic vbat 0 {vbat}

* charge from the sequencer through 1 kohm, 1 ns edges
vcharge charge_src 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
rcharge charge_src charge 1k

xdrv charge 0 vbat g1n g1p g2a g2b sw2_on sw2_on_lv vdd vbat 0 switch_driver

* gate loads, both switches with their channels at rest
xs1 0 0 g1n g1p vbat 0 switch1
xs2 vbat vbat g2a g2b 0 switch2
csw2 sw2_on 0 30f
csw2lv sw2_on_lv 0 10f

.control
set num_threads=1
tran 0.02n 1000n

let vbat_half = v(vbat)[0] / 2
let t_g1p_off = -1
let t_g1n_off = -1
let t_g2a_on = -1
let t_g2b_on = -1
let t_g2a_off = -1
let t_g2b_off = -1
let t_g1n_on = -1
meas tran t_g1p_off when v(g1p)=$&vbat_half rise=1 from=100n
meas tran t_g1n_off when v(g1n)=$&vbat_half fall=1 from=100n
meas tran t_g2a_on when v(g2a)=$&vbat_half fall=1 from=100n
meas tran t_g2b_on when v(g2b)=$&vbat_half fall=1 from=100n
meas tran t_g2a_off when v(g2a)=$&vbat_half rise=1 from=600n
meas tran t_g2b_off when v(g2b)=$&vbat_half rise=1 from=600n
meas tran t_g1n_on when v(g1n)=$&vbat_half rise=1 from=600n

* a failed measure keeps its preset
if t_g1p_off < 0 or t_g1n_off < 0 or t_g2a_on < 0 or t_g2b_on < 0 or t_g2a_off < 0 or t_g2b_off < 0 or t_g1n_on < 0
  echo "error: an edge was not found"
  quit 1
end

* only the nmos of switch 1 conducts near V_C = 0, so its gate times the return
let close_delay_ns = (min(t_g2a_on, t_g2b_on) - max(t_g1p_off, t_g1n_off)) * 1e9
let return_gap_ns = (t_g1n_on - max(t_g2a_off, t_g2b_off)) * 1e9
echo "close_delay_ns = $&close_delay_ns"
echo "return_gap_ns = $&return_gap_ns"
.endc
.end
