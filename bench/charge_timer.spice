charge_timer delay and drain

vdd vdd 0 {vdd}
vbat vbat 0 {vbat}

* sw2_on from the switch driver, two events 10 us apart
* the first lasts 1 us like a normal window, the second is held long enough to time out
vstart starts 0 pwl(0 0 2u 0 2.001u {vbat} 3u {vbat} 3.001u 0 12u 0 12.001u {vbat} 16u {vbat} 16.001u 0)
rstart starts start 1k

xtimer start timeout timeout_lv vdd vbat 0 charge_timer
ctimeout timeout 0 5f
ctimeout_lv timeout_lv 0 10f

.control
set num_threads=1
tran 1n 18u
let half = v(vbat)[0]/2
let halfvdd = v(vdd)[0]/2

let tstart = -1
let trise = -1
let tfall = -1
let tstop = -1
meas tran tstart when v(start)=$&half rise=2
meas tran trise when v(timeout)=$&half rise=1
meas tran tstop when v(start)=$&half fall=2
meas tran tfall when v(timeout)=$&half fall=1
if tstart < 0 or trise < tstart or tstop < 0 or tfall < tstop
  echo "error: the held window did not time out and reset"
  quit 1
end
let timeout_us = 1e6*(trise - tstart)
let reset_ns = 1e9*(tfall - tstop)
echo "timeout_us = $&timeout_us"
echo "reset_ns = $&reset_ns"

let tlv = -1
meas tran tlv when v(timeout_lv)=$&halfvdd rise=1
if tlv < trise
  echo "error: timeout_lv never rose"
  quit 1
end
let lv_delay_ns = 1e9*(tlv - trise)
echo "lv_delay_ns = $&lv_delay_ns"

* the first window ends before the time-out, so timeout must stay low through it
meas tran early_max max v(timeout) from=1.9u to=11.9u
let early_ok = early_max lt half
echo "normal_window_quiet = $&early_ok"

* energy from vbat, normal window with its reset, and the held window
meas tran q_normal integ i(vbat) from=1.9u to=4u
meas tran q_held integ i(vbat) from=11.9u to=17u
meas tran q_idle integ i(vbat) from=8u to=11.9u
let idle = -q_idle/3.9u
let e_normal = -1e12*v(vbat)[0]*(q_normal + idle*2.1u)
let e_held = -1e12*v(vbat)[0]*(q_held + idle*5.1u)
let idle_drain_na = 1e9*idle
echo "energy_normal_pj = $&e_normal"
echo "energy_timeout_pj = $&e_held"
echo "idle_drain_na = $&idle_drain_na"
.endc
.end
