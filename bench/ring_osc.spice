ring_osc frequency and energy at code 8, loaded by the detector

.param code = 8
.param code_bit0 = {code - 2*floor(code/2)}
.param code_bit1 = {floor(code/2) - 2*floor(code/4)}
.param code_bit2 = {floor(code/4) - 2*floor(code/8)}
.param code_bit3 = {floor(code/8)}

vdd vdd 0 {vdd}
vbat vbat 0 {vbat}
vring ring_supply 0 {vbat}
vcode0 code0 0 {code_bit0*vdd}
vcode1 code1 0 {code_bit1*vdd}
vcode2 code2 0 {code_bit2*vdd}
vcode3 code3 0 {code_bit3*vdd}

* enabled twice, to show a clean restart
ven ens 0 pulse(0 {vbat} 100n 1n 1n 1.5u 2u)
ren ens en 1k
vlx lxs vbat 70m
rlx lxs lx 350

xring en 0 0 0 code0 code1 code2 code3 iref clk vdd ring_supply 0 ring_osc
xdet lx vbat clk en done vdd 0 vbat_detector

.control
set num_threads=1
tran 0.1n 3.8u 0 1n
let half = v(vbat)[0]/2
let t_first = -1
let t_last = -1
let t_restart = -1
meas tran t_first when v(clk)=$&half rise=4
meas tran t_last when v(clk)=$&half rise=12
meas tran t_restart when v(clk)=$&half rise=1 td=2.1u
if t_first < 0 or t_last < t_first or t_restart < 2.1u
  echo "error: the ring did not run or did not restart"
  quit 1
end
let freq_mhz = 8/(t_last - t_first)/1e6
let restart_ns = 1e9*(t_restart - 2.1u)
meas tran ring_charge integ i(vring) from=t_first to=t_last
let energy_pj_per_cycle = -1e12*ring_charge*v(vbat)[0]/8
meas tran idle_current avg i(vring) from=1.8u to=2.05u
let idle_na = -1e9*idle_current
echo "freq_mhz = $&freq_mhz"
echo "restart_ns = $&restart_ns"
echo "energy_pj_per_cycle = $&energy_pj_per_cycle"
echo "idle_na = $&idle_na"
.endc
.end
