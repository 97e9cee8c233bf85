ring_osc start into the detector, and the start delay at each delay code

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

* switch 2 gate, two events with en low for 10 us between them; each case's event ends a
* little after its longest start delay, so that the rings run no longer than the figures need
.param t_on = 200n
.subckt gate_drive g2a vbat params: width = 1u
vgate gates 0 pwl(0 {vbat} {t_on} {vbat} {t_on + 2n} 0 {t_on + width} 0 {t_on + width + 2n} {vbat}
+ 11.2u {vbat} 11.202u 0 {11.2u + width} 0 {11.202u + width} {vbat})
rgate gates g2a 500
cgate g2a 0 10f
.ends gate_drive
xgate0 g2a0 vbat gate_drive width=250n
xgate1 g2a1 vbat gate_drive width=300n
xgate3 g2a3 vbat gate_drive width=600n
xgate7 g2a7 vbat gate_drive width=1u

* lx above vbat, as at the start of charging
vlx lxs vbat 70m
rlx lxs lx 350
clx lx 0 1p

.subckt start_case g2a lx delay0 delay1 delay2 code0 code1 code2 code3 en clk vdd vbat
* sw2_on inverter of the switch driver, loaded by the timer, the detector and 15 fF of wire
xop en g2a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
xon en g2a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.88 ps=2.88
cwire en 0 15f
ireference iref 0 10n
xreference iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring en delay0 delay1 delay2 code0 code1 code2 code3 iref clk vdd vbat 0 ring_osc
xdet lx vbat clk en done vdd 0 vbat_detector
xtimer en timeout timeout_lv vdd vbat 0 charge_timer
.ends start_case

xcase0 g2a0 lx 0 0 0 code0 code1 code2 code3 en0 clk0 vdd vbat start_case
xcase1 g2a1 lx high 0 0 code0 code1 code2 code3 en1 clk1 vdd vbat start_case
xcase3 g2a3 lx high high 0 code0 code1 code2 code3 en3 clk3 vdd vbat start_case
xcase7 g2a7 lx high high high code0 code1 code2 code3 en7 clk7 vdd vbat start_case

.control
set num_threads=1
tran 0.2n 12.4u 0 1n
let half = v(vbat)[0]/2
let full = 0.9*v(vbat)[0]

* start at delay code 0, en at half vbat to the first full-swing clk edge
let ten = -1
let tclk = -1
meas tran ten when v(en0)=$&half rise=1
meas tran tclk when v(clk0)=$&half rise=1
if ten < 0 or tclk < ten
  echo "error: no clock edge after en"
  quit 1
end
let tend = tclk + 10n
meas tran clk_peak max v(clk0) from=$&tclk to=$&tend
if clk_peak < full
  echo "error: the first clock edge does not reach full swing"
  quit 1
end
let start_ns = 1e9*(tclk - ten)
echo "start_ns = $&start_ns"

* delay codes 1, 3 and 7, en to the first clk edge
foreach k 1 3 7
  let ten = -1
  let tclk = -1
  meas tran ten when v(en$k)=$&half rise=1
  meas tran tclk when v(clk$k)=$&half rise=1
  meas tran tend when v(en$k)=$&half fall=1
  if ten < 0 or tclk < ten or tclk > tend
    echo "error: no clock edge in the first event at delay code $k"
    quit 1
  end
  let delay_ns = 1e9*(tclk - ten)
  echo "delay_ns_code$k = $&delay_ns"
end

* second event, delay code 7
let ten = -1
let tclk = -1
meas tran ten when v(en7)=$&half rise=2
meas tran tclk when v(clk7)=$&half rise=1 td=11.2u
if ten < 11.2u or tclk < ten
  echo "error: no clock edge in the second event"
  quit 1
end
let delay_ns_code7_repeat = 1e9*(tclk - ten)
echo "delay_ns_code7_repeat = $&delay_ns_code7_repeat"

* clk stays low between the events
meas tran clk_gap max v(clk7) from=1.3u to=11.2u
let clk_gap_v = clk_gap
echo "clk_gap_v = $&clk_gap_v"
.endc
.end
