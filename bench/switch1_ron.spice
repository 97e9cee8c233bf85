switch1 on-resistance near vc = 0

* supplies and battery
vbat vbat 0 {vbat}

* tank node held at 0 V through the capacitor's series resistance
vtank tank 0 0
resr tank vc 1

* nmos gate at vbat, pmos gate at 0 V, each through the driver's output resistance
rgn vbat g1n 1k
vgp gp 0 0
rgp gp g1p 1k

* 200 uA into lx
ilx 0 lx dc 0 pwl(0 0 1u 200u)

xsw lx vc g1n g1p vbat 0 switch1

.control
set num_threads=1
tran 10n 2u
let drop = v(lx) - v(vc)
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
