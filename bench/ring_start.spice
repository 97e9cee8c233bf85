ring_osc start-up into the detector

vdd vdd 0 {vdd}
vbat vbat 0 {vbat}

* sw2_on through the driver's output resistance, 1 ns edge
ven ens 0 pwl(0 0 200n 0 201n {vbat})
ren ens en 1k

* code 0, the slowest start

* lx above vbat, as at the start of charging
vlx lxs vbat 70m
rlx lxs lx 350

xring en 0 0 0 0 0 0 0 iref clk vdd vbat 0 ring_osc
xdet lx vbat clk en done vdd 0 vbat_detector

.control
set num_threads=1
tran 0.1n 600n
let half = v(vbat)[0]/2
let full = 0.9*v(vbat)[0]
let ten = -1
let tclk = -1
meas tran ten when v(en)=$&half rise=1
meas tran tclk when v(clk)=$&half rise=1
if ten < 0 or tclk < ten
  echo "error: no clock edge after en"
  quit 1
end
let tend = tclk + 20n
meas tran clk_peak max v(clk) from=$&tclk to=$&tend
if clk_peak < full
  echo "error: the first clock edge does not reach full swing"
  quit 1
end
let start_ns = 1e9*(tclk - ten)
echo "start_ns = $&start_ns"
.endc
.end
