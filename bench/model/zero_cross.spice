zero-crossing delay and supply at one code, tank swing of 4 uW

.param amplitude = 520m
.param zcd_code = 8
.param zcd_bit0 = {zcd_code - 2 * floor(zcd_code / 2)}
.param zcd_bit1 = {floor(zcd_code / 2) - 2 * floor(zcd_code / 4)}
.param zcd_bit2 = {floor(zcd_code / 4) - 2 * floor(zcd_code / 8)}
.param zcd_bit3 = {floor(zcd_code / 8) - 2 * floor(zcd_code / 16)}

vsupply vdd 0 {vdd}
vzcd0 code0 0 {vdd * zcd_bit0}
vzcd1 code1 0 {vdd * zcd_bit1}
vzcd2 code2 0 {vdd * zcd_bit2}
vzcd3 code3 0 {vdd * zcd_bit3}

* tank voltage, a 50 kHz sine starting downward so that the first trough arms the detector
vsine tank 0 sin(0 {amplitude} 50k 0 0 180)
rsource tank vc 1k

* arm_deep high from the sequencer's output bridge, as before the counted edge
varm arm_ideal 0 {vdd}
rarm arm_ideal arm_deep 3k
ireference iref 0 10n
xzero vc arm_deep code0 code1 code2 code3 iref zc vdd 0 zero_cross
cpin_zc zc 0 3f

.control
set num_threads=1
tran 5n 60u 0 20n
let half = v(vdd)[0] / 2

* delay at the second rising crossing, 30 us
let crossing = -1
meas tran crossing when v(tank)=0 rise=2
if crossing < 29u or crossing > 31u
  echo "error: the tank sine did not cross zero at 30 us"
  quit 1
end
let zc_rise = -1
meas tran zc_rise when v(zc)=$&half rise=1 from=$&crossing
if zc_rise < crossing or zc_rise > crossing + 5u
  echo "error: zc did not rise within 5 us of the crossing"
  quit 1
end
let zcd_delay_ns = 1e9 * (zc_rise - crossing)
echo "zcd_delay_ns = $&zcd_delay_ns"

* supply over two whole cycles
meas tran supply_mean avg i(vsupply) from=20u to=60u
let zcd_supply_na = -1e9 * supply_mean
echo "zcd_supply_na = $&zcd_supply_na"
.endc
.end
