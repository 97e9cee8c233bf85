zero_cross bench

.param code = 6
.param deep = 1
.param amplitude_mv = 370
.param ramp = 0
.param c0 = {code - 2*floor(code/2)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c3 = {floor(code/8)}

* supplies and bias pin
Vdd vdd 0 {vdd}
Iiref iref 0 10n
Riref iref 0 1g

* static code and arm inputs
Vcode0 code0 0 {c0*vdd}
Vcode1 code1 0 {c1*vdd}
Vcode2 code2 0 {c2*vdd}
Vcode3 code3 0 {c3*vdd}
Varm arm_deep_in 0 {deep*vdd}
Rarm arm_deep_in arm_deep 10k

* tank voltage, a 50 kHz sine starting downward, plus a slow ramp for the arm levels
Vsine vs1 0 sin(0 {amplitude_mv*1e-3} 50k 0 0 180)
Vramp vs2 vs1 pwl(0 0 2u {0.1*ramp} 10u {0.1*ramp} 160u {-0.35*ramp})
Rsource vs2 vc 1k

Xdut vc arm_deep code0 code1 code2 code3 iref zc vdd 0 zero_cross
Cload zc 0 10f

.control
set num_threads=1

* codes for 2 uW and 4 uW
set code_2u = 8
set code_4u = 4

* delay at the 2 uW slope, then against code
foreach c 2 4 6 8 15
  alterparam code = $c
  alterparam amplitude_mv = 370
  alterparam ramp = 0
  alterparam deep = 1
  reset
  tran 5n 32u 0 20n
  let half = v(vdd)[0]/2
  let t_vc = -1
  let t_zc = -1
  meas tran t_vc when v(vc)=0 rise=1 td=12u
  meas tran t_zc when v(zc)=half rise=1 td=12u
  let delay = 1e6
  if t_vc > 0 & t_zc > t_vc
    let delay = (t_zc - t_vc)*1e9
  end
  if $c = $code_2u
    echo "delay_ns = $&delay"
  end
  echo "delay_ns_code$c = $&delay"
end

* supply at the 4 uW code and slope, two whole cycles after settling
alterparam code = $code_4u
alterparam amplitude_mv = 520
reset
tran 5n 70u 0 20n
let half = v(vdd)[0]/2
meas tran supply_avg avg i(Vdd) from=30u to=70u
let supply_na = -supply_avg*1e9
let t_vc = -1
let t_zc = -1
meas tran t_vc when v(vc)=0 rise=1 td=12u
meas tran t_zc when v(zc)=half rise=1 td=12u
let delay_4u_ns = 1e6
if t_vc > 0 & t_zc > t_vc
  let delay_4u_ns = (t_zc - t_vc)*1e9
end
echo "supply_na = $&supply_na"
echo "delay_4u_ns = $&delay_4u_ns"

* arm levels on a slow ramp of 2.3 mV/us
foreach mode 0 1
  alterparam code = $code_2u
  alterparam amplitude_mv = 0
  alterparam ramp = 1
  alterparam deep = $mode
  reset
  tran 20n 160u 0 50n
  let half = v(vdd)[0]/2
  let t_fall = -1
  meas tran t_fall when v(zc)=half fall=1 td=10u
  let level = -1e6
  if t_fall > 0
    meas tran v_fall find v(vc) at=t_fall
    let level = -v_fall*1e3
  end
  if $mode = 0
    echo "arm_shallow_mv = $&level"
  else
    echo "arm_deep_mv = $&level"
  end
end

* residual and trough sines with arm_deep high, zc falls after the first set
* a residual must leave zc high, and a trough of 260 mV or more must let it fall
foreach a 170 260 300
  alterparam code = $code_2u
  alterparam amplitude_mv = $a
  alterparam ramp = 0
  alterparam deep = 1
  reset
  tran 20n 112u 0 50n
  let half = v(vdd)[0]/2
  let z = v(zc)
  let t = time
  let count = 0
  let k = 1
  let n = length(t)
  while k < n
    if t[k] > 12u & z[k-1] > half & z[k] <= half
      let count = count + 1
    end
    let k = k + 1
  end
  if $a = 170
    echo "falls_170mv = $&count"
  end
  if $a = 260
    echo "falls_260mv = $&count"
  end
  if $a = 300
    echo "falls_300mv = $&count"
  end
end

* stress swing of 2.5 V
alterparam code = $code_2u
alterparam amplitude_mv = 2500
alterparam ramp = 0
alterparam deep = 1
reset
tran 5n 32u 0 20n
let half = v(vdd)[0]/2
let t_vc = -1
let t_zc = -1
meas tran t_vc when v(vc)=0 rise=1 td=12u
meas tran t_zc when v(zc)=half rise=1 td=12u
let delay_stress_ns = 1e6
if t_vc > 0 & t_zc > t_vc
  let delay_stress_ns = (t_zc - t_vc)*1e9
end
echo "delay_stress_ns = $&delay_stress_ns"
.endc
.end
