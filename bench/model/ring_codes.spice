ring frequency and energy a cycle at one ring code, loaded by a V_BAT detector

.param osc_code = 8
.param osc_bit0 = {osc_code - 2 * floor(osc_code / 2)}
.param osc_bit1 = {floor(osc_code / 2) - 2 * floor(osc_code / 4)}
.param osc_bit2 = {floor(osc_code / 4) - 2 * floor(osc_code / 8)}
.param osc_bit3 = {floor(osc_code / 8) - 2 * floor(osc_code / 16)}

vsupply vdd 0 {vdd}
vbattery vbat 0 {vbat}
vring ring_bat 0 {vbat}
vosc0 code0 0 {vdd * osc_bit0}
vosc1 code1 0 {vdd * osc_bit1}
vosc2 code2 0 {vdd * osc_bit2}
vosc3 code3 0 {vdd * osc_bit3}
ireference iref 0 10n
xreference iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sw2_on at V_BAT level, as the driver gives it
ven en_source 0 pwl(0 0 300n 0 302n {vbat})
ren en_source en 500
cen en 0 15f

xring en 0 0 0 code0 code1 code2 code3 iref clk vdd ring_bat 0 ring_osc
xdet lx vbat clk en done vdd 0 vbat_detector
cwire_clk clk 0 8f
cpin_done done 0 2f

* lx above vbat, so the detector evaluates every cycle as in a charging window
vlx lx_source vbat 70m
rlx lx_source lx 350
clx lx 0 1p

.control
set num_threads=1
tran 0.2n 1.05u 0 0.5n
let half_vbat = v(vbat)[0] / 2
let vbat_volts = v(vbat)[0]

* frequency and ring energy over rising edges 2 to 7
let edge2 = -1
let edge7 = -1
meas tran edge2 when v(clk)=$&half_vbat rise=2
meas tran edge7 when v(clk)=$&half_vbat rise=7
if edge2 < 300n or edge7 <= edge2
  echo "error: the ring did not make seven edges"
  quit 1
end
meas tran ring_charge integ i(vring) from=$&edge2 to=$&edge7
let ring_freq_mhz = 5e-6 / (edge7 - edge2)
let ring_energy_pj_per_cycle = -1e12 * ring_charge * vbat_volts / 5
echo "ring_freq_mhz = $&ring_freq_mhz"
echo "ring_energy_pj_per_cycle = $&ring_energy_pj_per_cycle"
.endc
.end
