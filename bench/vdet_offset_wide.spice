vbat_detector input offset over +/-400 mV, coarse and fine ramps

* supplies and battery
vdd vdd 0 {vdd}
vbat vbat 0 {vbat}

* lx falls through vbat from start, through switch 2 and the pad, first at 200 mV/us
* (10 mV a clock) from +400 mV, then at 15 mV/us (0.75 mV a clock) across the coarse trip
.param start = 400m
.param slope = 200k
.param t_ramp = 4.1u
vramp lxs vbat pwl(0 {start} 0.3u {start} {0.3u + t_ramp} {start - slope*t_ramp})
rsw2 lxs lx 350
clx lx 0 1p

* clock as the ring drives it, 20 MHz, first rising edge at 0.3 us
vclk clks 0 pulse(0 {vbat} 0.3u 1n 1n 24n 50n)
rclk clks clk 2k
* en rises after the operating point so the set-reset latch starts cleared
ven ens 0 pwl(0 0 0.1u 0 0.101u {vbat})
ren ens en 1k

xdet lx vbat clk en done vdd 0 vbat_detector
cdone done 0 10f

.control
set num_threads=1
save v(done) v(vdd)
let period = 50n

* coarse pass, stopped once done has risen past half of any vdd
stop when v(done) > 1.5
tran 0.1n 4.45u 0 0.5n
let half = v(vdd)[0]/2
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone < 0.3u
  echo "error: done never rose on the coarse ramp, offset below -400 mV"
  quit 1
end
let edge = 0.3u + period*floor((tdone - 0.3u)/period)
if edge < 0.3u + period/2
  echo "error: done at the first clock edge, offset above +400 mV"
  quit 1
end
let coarse = 0.4 - 200k*(edge - 0.3u)

* fine pass from 15 mV above the coarse trip, 40 clocks across 30 mV
* vectors go with the coarse pass's plot, so the fine ramp's start is kept as a variable
delete all
let fine_start = coarse + 15m
let coarse_mv = 1000*coarse
set fine_start = $&fine_start
set coarse_mv = $&coarse_mv
alterparam start = $fine_start
alterparam slope = 15k
alterparam t_ramp = 2.0u
reset
stop when v(done) > 1.5
tran 0.1n 2.35u 0 0.5n
let half = v(vdd)[0]/2
let period = 50n
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone < 0.3u
  echo "error: done never rose on the fine ramp"
  quit 1
end
let edge = 0.3u + period*floor((tdone - 0.3u)/period)
if edge < 0.3u + period/2
  echo "error: done at the first clock edge of the fine ramp"
  quit 1
end

* the trip lies between the deciding edge and the one before
let at_edge = $fine_start - 15k*(edge - 0.3u)
let offset_mv = 1000*(at_edge + 15k*period/2)
let delay_ns = 1e9*(tdone - edge)
echo "coarse_mv = $coarse_mv"
echo "offset_mv = $&offset_mv"
echo "decision_delay_ns = $&delay_ns"
.endc
.end
