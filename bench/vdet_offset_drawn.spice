vbat_detector input offset, drawn

* supplies and battery
vdd vdd 0 {vdd}
vbat vbat 0 {vbat}

* lx ramps from 15 mV above vbat to 15 mV below (5 sigma of the pair's offset), 5 mV/us,
* through switch 2 and the pad; an offset beyond +/-15 mV reads +15 mV or finds no done
vramp lxs vbat pwl(0 15m 1u 15m 7u -15m)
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
* a 0.5 ns step limit reads the 30 samples as a 0.1 ns limit does (3 sigma 9.83 mV against 9.8)
tran 0.1n 7.2u 0 0.5n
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
let ramp_at_edge = 15m - 30m*(edge - 1u)/6u
let offset_mv = 1000*ramp_at_edge
let delay_ns = 1e9*(tdone - edge)
echo "offset_mv = $&offset_mv"
echo "decision_delay_ns = $&delay_ns"
.endc
.end
