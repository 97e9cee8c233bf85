vbat_detector decision on a falling lx, clocked by the ring, with energy and leakage

.param code = 8
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

* lx - vbat = I x 350 ohm, with I falling at vbat / 7.2 mH from en on
.param slope = {350*vbat/7.2m}
.param t_ramp = 1.5u

vdd vdd 0 {vdd}
vbat vbat 0 {vbat}
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}

* en from 100 ns to 1.6 us
ven ens 0 pwl(0 0 100n 0 101n {vbat} 1.6u {vbat} 1.601u 0)
ren ens en 1k

.subckt phase_case en lx clk done code0 code1 code2 code3 vdd vbat vdet
+ params: start = 60m
vramp lxs vbat pwl(0 {start} 100n {start} {100n + t_ramp} {start - slope*t_ramp})
rsw2 lxs lx 350
clx lx 0 1p
ireference iref 0 10n
xreference iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring en 0 0 0 code0 code1 code2 code3 iref clk vdd vbat 0 ring_osc
xdet lx vdet clk en done vdd 0 vbat_detector
cdone done 0 10f
.ends phase_case

* four starting levels a quarter of a 20 MHz period apart, so the zero
* crossing falls at four phases of the clock
vdet vdet 0 {vbat}
xcase0 en lx0 clk0 done0 code0 code1 code2 code3 vdd vbat vdet phase_case start=60m
xcase1 en lx1 clk1 done1 code0 code1 code2 code3 vdd vbat vbat phase_case start=61.5m
xcase2 en lx2 clk2 done2 code0 code1 code2 code3 vdd vbat vbat phase_case start=63m
xcase3 en lx3 clk3 done3 code0 code1 code2 code3 vdd vbat vbat phase_case start=64.5m

* gear integration, because trapezoidal ringing reads up to 1.3 nA of false idle current at ff
.option method=gear

.control
set num_threads=1
tran 0.2n 6u 0 0.5n
let half = v(vbat)[0]/2
let halfvdd = v(vdd)[0]/2
let vb = v(vbat)[0]

* energy over six undecided cycles, case 0
let c2 = -1
let c8 = -1
meas tran c2 when v(clk0)=$&half rise=2
meas tran c8 when v(clk0)=$&half rise=8
if c2 < 100n or c8 < c2
  echo "error: the ring did not clock the detector"
  quit 1
end
meas tran q_cycles integ i(vdet) from=$&c2 to=$&c8
let energy_pj_per_cycle = -1e12*q_cycles*v(vbat)[0]/6
echo "energy_pj_per_cycle = $&energy_pj_per_cycle"

* each case: the deciding clk edge is the last rising edge before done
let false_done = 0
let lx_at_edge_mv = -1000
let crossing_to_done_ns = -1000
let clock_to_done_ns = -1000
foreach k 0 1 2 3
  let tdone = -1
  let tzero = -1
  meas tran tdone when v(done$k)=$&halfvdd rise=1
  meas tran tzero when v(lx$k)=$&vb fall=1
  if tdone < 100n or tzero < 100n
    echo "error: case $k has no done or no zero crossing"
    quit 1
  end
  let tedge = -1
  let n = 1
  let tnext = 0
  while tnext < tdone
    let tedge = tnext
    let tnext = 1
    meas tran tnext when v(clk$k)=$&half rise=$&n
    let n = n + 1
  end
  if tedge < 100n
    echo "error: case $k has no clock edge before done"
    quit 1
  end
  meas tran lx_edge find v(lx$k) at=$&tedge
  let overdrive_mv = 1e3*(lx_edge - vb)
  let late_ns = 1e9*(tdone - tzero)
  let decide_ns = 1e9*(tdone - tedge)
  echo "case $k: lx - vbat at the deciding edge $&overdrive_mv mV, crossing to done $&late_ns ns"
  if overdrive_mv > 0
    let false_done = false_done + 1
  end
  if overdrive_mv > lx_at_edge_mv
    let lx_at_edge_mv = overdrive_mv
  end
  if late_ns > crossing_to_done_ns
    let crossing_to_done_ns = late_ns
  end
  if decide_ns > clock_to_done_ns
    let clock_to_done_ns = decide_ns
  end
end
echo "false_done = $&false_done"
echo "lx_at_edge_mv = $&lx_at_edge_mv"
echo "crossing_to_done_ns = $&crossing_to_done_ns"
echo "clock_to_done_ns = $&clock_to_done_ns"

* done released by en
let tclear = -1
meas tran tclear when v(done0)=$&halfvdd fall=1
if tclear < 1.6u
  echo "error: done did not clear when en fell"
  quit 1
end
let clear_ns = 1e9*(tclear - 1.6u)
echo "clear_ns = $&clear_ns"

* leakage with en low and the clock stopped, 3.4 us after en fell
meas tran q_leak integ i(vdet) from=5u to=6u
let leakage_na = -1e9*q_leak/1u
echo "leakage_na = $&leakage_na"
.endc
.end
