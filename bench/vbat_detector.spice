vbat_detector delay, energy and leakage

vdd vdd 0 {vdd}
vbat vbat 0 {vbat}
vdet vdet 0 {vbat}

* lx 50 mV above vbat, then 10 mV below from 1.25 us
vstep lxs vbat pwl(0 50m 1.25u 50m 1.251u -10m)
rsw2 lxs lx 350
clx lx 0 1p

* en from 100 ns to 1.6 us, clock 10 MHz from 200 ns to 1.5 us
ven ens 0 pwl(0 0 100n 0 101n {vbat} 1.6u {vbat} 1.601u 0)
ren ens en 1k
vclk clks 0 pulse(0 {vbat} 200n 1n 1n 49n 100n 14)
rclk clks clk 2k

xdet lx vdet clk en done vdd 0 vbat_detector
cdone done 0 10f

* gear integration, because trapezoidal ringing reads up to 1.3 nA of false idle current at ff
.option method=gear

.control
set num_threads=1
tran 0.1n 6u
let half = v(vbat)[0]/2
let halfvdd = v(vdd)[0]/2

* energy over eight undecided cycles
meas tran q_cycles integ i(vdet) from=300n to=1.1u
let energy_pj_per_cycle = -1e12*q_cycles*v(vbat)[0]/8
echo "energy_pj_per_cycle = $&energy_pj_per_cycle"

* delay from the 1.3 us clock edge, 10 mV overdrive
let tclk = -1
let tdone = -1
meas tran tclk when v(clk)=$&half rise=12
meas tran tdone when v(done)=$&halfvdd rise=1
if tclk < 1.25u or tdone < tclk
  echo "error: done did not follow the 1.3 us clock edge"
  quit 1
end
let delay_ns = 1e9*(tdone - tclk)
echo "clock_to_done_ns = $&delay_ns"

* done released by en
let tclear = -1
meas tran tclear when v(done)=$&halfvdd fall=1
if tclear < 1.6u
  echo "error: done did not clear when en fell"
  quit 1
end
let clear_ns = 1e9*(tclear - 1.6u)
echo "clear_ns = $&clear_ns"

* leakage with en low and the clock stopped, 4.4 us after en fell
meas tran q_leak integ i(vdet) from=5u to=6u
let leakage_na = -1e9*q_leak/1u
echo "leakage_na = $&leakage_na"
.endc
.end
