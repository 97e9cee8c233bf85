zero-crossing detector arm levels, shallow and deep, on a slow falling ramp

.param zcd_code = 4
.param zcd_bit0 = {zcd_code - 2 * floor(zcd_code / 2)}
.param zcd_bit1 = {floor(zcd_code / 2) - 2 * floor(zcd_code / 4)}
.param zcd_bit2 = {floor(zcd_code / 4) - 2 * floor(zcd_code / 8)}
.param zcd_bit3 = {floor(zcd_code / 8) - 2 * floor(zcd_code / 16)}

vsupply vdd 0 {vdd}
vzcd0 code0 0 {vdd * zcd_bit0}
vzcd1 code1 0 {vdd * zcd_bit1}
vzcd2 code2 0 {vdd * zcd_bit2}
vzcd3 code3 0 {vdd * zcd_bit3}

* vc first rises to 0.1 V, which sets zc, then falls at 3 mV/us; zc falls once the
* detector arms
vramp tank 0 pwl(0 0 2u 0.1 10u 0.1 160u -0.35)

.subckt arm_case tank arm_ideal code0 code1 code2 code3 zc vdd
rsource tank vc 1k
rarm arm_ideal arm_deep 3k
ireference iref 0 10n
xzero vc arm_deep code0 code1 code2 code3 iref zc vdd 0 zero_cross
cpin_zc zc 0 3f
.ends arm_case

varm_low arm_low 0 0
varm_high arm_high 0 {vdd}
xshallow tank arm_low code0 code1 code2 code3 zc0 vdd arm_case
xdeep tank arm_high code0 code1 code2 code3 zc1 vdd arm_case

.control
set num_threads=1
tran 20n 160u 0 50n
let half = v(vdd)[0] / 2
foreach deep 0 1
  let zc_fall = -1
  meas tran zc_fall when v(zc$deep)=$&half fall=1 from=10u
  if zc_fall < 10u
    echo "error: zc never fell on the ramp, arm_deep $deep"
    quit 1
  end
  meas tran tank_at_fall find v(tank) at=$&zc_fall
  let arm_mv = -1e3 * tank_at_fall
  if $deep = 0
    echo "arm_shallow_mv = $&arm_mv"
  else
    echo "arm_deep_mv = $&arm_mv"
  end
end
.endc
.end
