zero_cross input offset

.param code = 8

vdd vdd 0 {vdd}
iiref iref 0 10n

* codes for 2 uW, shallow arm
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
varm arm_deep 0 0

* vc held at -60 mV, where zc is armed low, then up through zero at 0.25 mV/us through the tank's source impedance
vramp vcs 0 pwl(0 -60m 20u -60m 30u -25m 230u 25m)
rsource vcs vc 1k

xdut vc arm_deep code0 code1 code2 code3 iref zc vdd 0 zero_cross
cload zc 0 10f

.control
set num_threads=1
tran 10n 230u 0 50n
let half = v(vdd)[0]/2
let t_rise = -1
meas tran zc_armed max v(zc) from=20u to=30u
meas tran t_rise when v(zc)=$&half rise=1 td=30u
if zc_armed > half or t_rise < 30u
  echo "error: zc did not arm and trip on the ramp"
  quit 1
end
meas tran trip find v(vc) at=$&t_rise
let offset_mv = 1000*trip
echo "offset_mv = $&offset_mv"
.endc
.end
