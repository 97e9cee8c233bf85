ring_osc frequency, first period, energy and idle current, loaded by the detector

.param code = 8
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

vdd vdd 0 {vdd}
vbat vbat 0 {vbat}
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}
vhigh high 0 {vdd}

* en through the driver's output resistance
ven ens 0 pwl(0 0 100n 0 101n {vbat} 1.8u {vbat} 1.801u 0)
ren ens en 1k

* lx above vbat, so the detector keeps deciding high
vlx lxs vbat 70m
rlx lxs lx 350
clx lx 0 1p

* receiver code
vring ring_supply 0 {vbat}
vring_vdd ring_vdd 0 {vdd}
ireference iref 0 10n
xreference iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring en 0 0 0 code0 code1 code2 code3 iref clk ring_vdd ring_supply 0 ring_osc
xdet lx vbat clk en done vdd 0 vbat_detector

* code 0
ireference_low iref_low 0 10n
xreference_low iref_low iref_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring_low en 0 0 0 0 0 0 0 iref_low clk_low vdd vbat 0 ring_osc
xdet_low lx vbat clk_low en done_low vdd 0 vbat_detector

* code 15
ireference_high iref_high 0 10n
xreference_high iref_high iref_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring_high en 0 0 0 high high high high iref_high clk_high vdd vbat 0 ring_osc
xdet_high lx vbat clk_high en done_high vdd 0 vbat_detector

.control
set num_threads=1
tran 0.2n 3.3u
let half = v(vbat)[0]/2
let failed = 0

* frequency over periods 4 to 12, first period against it
let edge1 = -1
let edge2 = -1
let edge4 = -1
let edge12 = -1
meas tran edge1 when v(clk)=$&half rise=1
meas tran edge2 when v(clk)=$&half rise=2
meas tran edge4 when v(clk)=$&half rise=4
meas tran edge12 when v(clk)=$&half rise=12
if edge1 < 100n or edge2 < edge1 or edge4 < edge2 or edge12 < edge4 or edge12 > 1.8u
  echo "error: the ring did not run at the receiver code"
  quit 1
end
let period = (edge12 - edge4)/8
let freq_mhz = 1e-6/period
let first_period_ratio = (edge2 - edge1)/period
echo "freq_mhz = $&freq_mhz"
echo "first_period_ratio = $&first_period_ratio"

* code 0 over periods 2 to 6
let l2 = -1
let l6 = -1
meas tran l2 when v(clk_low)=$&half rise=2
meas tran l6 when v(clk_low)=$&half rise=6
if l2 < 100n or l6 < l2 or l6 > 1.8u
  echo "error: the ring did not run at code 0"
  quit 1
end
let freq_code0_mhz = 4e-6/(l6 - l2)
echo "freq_code0_mhz = $&freq_code0_mhz"

let h4 = -1
let h12 = -1
meas tran h4 when v(clk_high)=$&half rise=4
meas tran h12 when v(clk_high)=$&half rise=12
if h4 < 100n or h12 < h4 or h12 > 1.8u
  echo "error: the ring did not run at code 15"
  quit 1
end
let freq_code15_mhz = 8e-6/(h12 - h4)
echo "freq_code15_mhz = $&freq_code15_mhz"

* energy from vbat over eight periods at the receiver code
meas tran ring_charge integ i(vring) from=$&edge4 to=$&edge12
let energy_pj_per_cycle = -1e12*ring_charge*v(vbat)[0]/8
echo "energy_pj_per_cycle = $&energy_pj_per_cycle"

* idle current from vbat, 1 us after en fell
meas tran idle_charge integ i(vring) from=2.8u to=3.3u
let idle_na = -1e9*idle_charge/0.5u
echo "idle_na = $&idle_na"

* static current from vdd over the same window, mostly the 20 nA bias
meas tran vdd_charge integ i(vring_vdd) from=2.8u to=3.3u
let vdd_static_na = -1e9*vdd_charge/0.5u
echo "vdd_static_na = $&vdd_static_na"
.endc
.end
