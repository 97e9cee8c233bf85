zero-crossing delay and supply at codes 2, 4 and 8, tank swing of 4 uW

.param amplitude = 520m

vsupply2 vdd2 0 {vdd}
vsupply4 vdd4 0 {vdd}
vsupply8 vdd8 0 {vdd}
vhigh high 0 {vdd}

* tank voltage, a 50 kHz sine starting downward so that the first trough arms the detector
vsine tank 0 sin(0 {amplitude} 50k 0 0 180)

* arm_deep high from the sequencer's output bridge, as before the counted edge
varm arm_ideal 0 {vdd}

.subckt zcd_case tank arm_ideal code0 code1 code2 code3 zc vdd
rsource tank vc 1k
rarm arm_ideal arm_deep 3k
ireference iref 0 10n
xzero vc arm_deep code0 code1 code2 code3 iref zc vdd 0 zero_cross
cpin_zc zc 0 3f
.ends zcd_case

xcode2 tank arm_ideal 0 high 0 0 zc2 vdd2 zcd_case
xcode4 tank arm_ideal 0 0 high 0 zc4 vdd4 zcd_case
xcode8 tank arm_ideal 0 0 0 high zc8 vdd8 zcd_case

.control
set num_threads=1
tran 5n 60u 0 20n
let half = v(high)[0] / 2

* delay at the second rising crossing, 30 us
let crossing = -1
meas tran crossing when v(tank)=0 rise=2
if crossing < 29u or crossing > 31u
  echo "error: the tank sine did not cross zero at 30 us"
  quit 1
end
foreach code 2 4 8
  let zc_rise = -1
  meas tran zc_rise when v(zc$code)=$&half rise=1 from=$&crossing
  if zc_rise < crossing or zc_rise > crossing + 5u
    echo "error: zc did not rise within 5 us of the crossing at code $code"
    quit 1
  end
  let zcd_delay_ns = 1e9 * (zc_rise - crossing)
  echo "zcd_delay_ns_code$code = $&zcd_delay_ns"
end

* supply over two whole cycles
foreach code 2 4 8
  meas tran supply_mean avg i(vsupply$code) from=20u to=60u
  let zcd_supply_na = -1e9 * supply_mean
  echo "zcd_supply_na_code$code = $&zcd_supply_na"
end
.endc
.end
