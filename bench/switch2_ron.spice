switch2 on-resistance

* supplies and battery
vbat vbat 0 {vbat}

* gates held low through the driver's output resistance
vgate gate 0 0
rga gate g2a 1k
rgb gate g2b 1k

* 200 uA into lx, returned through the battery
ilx 0 lx dc 0 pwl(0 0 1u 200u)

xsw lx vbat g2a g2b 0 switch2

.control
set num_threads=1
tran 10n 2u
let drop = v(lx) - v(vbat)
let vdrop = -1
meas tran vdrop avg drop from=1.5u to=2u
if vdrop <= 0
  echo "error: no drop measured across the switch"
  quit 1
end
let ron = vdrop/200u
echo "ron = $&ron"
.endc
.end
