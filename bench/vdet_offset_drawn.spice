vbat_detector input offset, drawn

* supplies and battery
vdd vdd 0 {vdd}
vbat vbat 0 {vbat}

* lx ramps from 30 mV above vbat to 30 mV below, through switch 2 and the pad
vramp lxs vbat pwl(0 30m 1u 30m 13u -30m)
rsw2 lxs lx 350
clx lx 0 1p

* clock from the ring, 20 MHz, first rising edge at 1.0 us
vclk clks 0 pulse(0 {vbat} 1u 1n 1n 24n 50n)
rclk clks clk 2k
* en rises after the operating point so the set-reset latch starts cleared
ven ens 0 pwl(0 0 0.5u 0 0.501u {vbat})
ren ens en 1k

xdet lx vbat clk en done vdd 0 vbat_detector
cdone done 0 10f

.control
set num_threads=1
tran 0.1n 13.2u
let half = v(vdd)[0]/2
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone < 1u
  echo "error: done never rose during the ramp"
  quit 1
end

* the deciding edge is the last clock edge before done
let period = 50n
let edge = 1u + period*floor((tdone - 1u)/period)
let ramp_at_edge = 30m - 60m*(edge - 1u)/12u
let offset_mv = 1000*ramp_at_edge
let delay_ns = 1e9*(tdone - edge)
echo "offset_mv = $&offset_mv"
echo "decision_delay_ns = $&delay_ns"
.endc
.end
