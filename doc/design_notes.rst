Design notes
============

Each note records a design that failed on the way, its cause and the fix. Figures are from
schematic runs at the corner named.

Receiver benches
----------------

**Calibration passes in one ngspice process.** The first charge deck searched the EMF with
``alterparam``, ``reset`` and a new ``tran`` in one control block. The second ``tran`` found the
Icarus co-simulation with no ports ("mismatched XSPICE/co-simulator input counts: 1/0"), so the
sequencer never ran again. ``stop``, ``alter`` and ``resume`` restarted the analysis instead of
resuming it. Every calibration pass is now its own ngspice run of the same plain deck,
``bench/receiver.spice``, driven by ``bench/receiver.py``.

**Calibration on three-event runs.** At 4 uW, typical, the power over events 2 and 3 moved between
2.9 and 5.6 uW for EMF amplitudes within 10% of each other, and six passes did not come within 1%.
Every event leaves some coil current, which shifts the next build-up, so event energies differ by
tens of percent and two events are not a fair sample. One short pass now gives a first correction,
and the passes that decide run the whole window of events 2 to 11.

**Secant steps on a rough curve.** Even over the whole window, P_IN is not smooth in the EMF. The
coil current left by each event (up to one det_clk period of lateness, about 35 uA at typical)
starts a tank swing of up to 80 mV that adds to the next build-up in or out of phase, so at 4 uW and ss a
1.5% step up in EMF moved P_IN 6% down (3.92 uW at 70.3 mV, 3.67 uW at 71.4 mV), and plain secant
steps overshot. The passes now keep a bracket, the closest pass above and below the target, and the pass closest
to the target stands. Four passes still leave charge_4u at ss 8.1% off and charge_2u at ss and ff
4.0% and 2.1% off, and those runs fail. A residual closer to zero (a faster or earlier ``done``)
is the cure in the circuit.

**Sequencer energy estimate.** The first mapping put an ``lpflow`` isolation cell into the
sequencer, and taking leakage from the 100 C Liberty alone gave 366 nW at the fast corner. The
``lpflow`` cells are now excluded, and leakage is interpolated in temperature between the
library's cold and hot views.

**Return gap read as 60 us.** The first measure timed switch 2's opening from ``sw2_on`` falling,
which comes after switch 1 has already closed, so it found the next event's edge. It now times
from switch 2's gate ``g2a`` rising through half of vbat (1.2 to 2.2 ns in the sign-off run).

**Co-simulation time reversal.** One window pass stopped on "time reversal ... in Icarus Shim
VPI", a 26 ps step back of the analog solver after the Icarus side had moved on. The runner now
passes such lines under 100 ps, a tenth of the co-simulation's 1 ns delay, and fails every other
error line.

**Power-up operating point.** The power-up deck's operating point converges only through
ngspice's transient fallback (the sign-off run notes it), because the first case starts with vdd
at 0 V and every level-shifter latch preset on. A node may start unsettled there, and the battery
charge it reports (5.3, 4.5 and 10.3 pC at tt, ss and ff) is read over the whole 20 us run. This is
not mended yet.

**Power-up deck run time.** With ``tran 0.2n 20u`` the step was capped at 0.2 ns, and three cores
took more than 20 minutes. The deck now caps the step at 10 ns (90 s at typical).

zero_cross
----------

**Slow first crossing.** The first cut took 485 ns at code 6. The comparator output sat near 0 V
below the crossing, the mirror output device in triode added about 18 fF there, and the first
buffer device tripped above the balance point. Narrower loads and a short lvt pull-down on the
output cut the delay to about 390 ns, and the 2 uW code was set to 8 (322 ns).

**Arm levels 30 to 50% high.** The string was first sized for 2000 ohm per square, but
``res_xhigh_po_0p35`` simulates at about 7.4 kohm per micrometre. It was resized from the
simulated value. Its temperature coefficient is active in this setup, so the arm levels spread
about 14% with the resistor corner.

**Crowbar in the output latch.** A two-NAND latch drew 0.5 pC a set event, because the reset
request, pulled up on 5 nA, was still half-way when the set came. A set-dominant keeper latch now
limits reset and keeper to tens of nA.

**Deep level 140 mV at ff, 70 C.** An lvt pull-down on the arm comparator output leaked past its
5 nA pull-up. A standard-Vt device fixed it.

**Supply 136 to 154 nA at ff, 70 C.** Minimum-length pfet_01v8 logic devices leak about 25 nA per
micrometre there. The logic devices are now hvt and 0.35 um long (100 nA at ff).

vbat_detector
-------------

**Offset of the first cut.** With a short tail and minimum latch devices, 17 of 30 samples gave
-19 to +20 mV. The tail left the pair at about 1 V overdrive, the preamplifier gain was about 4,
and the latch's mismatch reached the input. A long tail (0.42/6), a wide pair and 1 by 1 um latch
devices brought sigma to 1.75 mV over 8 samples.

**Idle current that looked like leakage.** With ``en`` low and the clock stopped, the tail floated
and charged through the pair, a current that fell only as 1/t (2.4 nA 0.9 us after ``en`` fell, 0.25
nA after 9.4 us at typical). A small PMOS now holds the tail at vbat while ``en`` is low (0.06 nA at
typical, 0.58 nA at ff, 70 C, 3.0 V).

**False ``done`` in a long evaluation phase.** A lower-energy variant cut the tail and the reset
devices once the latch had decided (0.98 pJ a cycle at typical against 1.8 pJ, offset 0.4 +/- 2.6
mV over 30 samples). In the whole receiver at 4 uW it reported ``done`` during a 59 ns clock-high
phase with ``lx`` still 29 mV above vbat, and left up to 76 uA in the coil. The block bench, with a
square clock, had not shown it. The variant was set aside, and the first cut with the idle hold is
used. Its energy, 1.8 pJ a cycle at typical and 4.0 pJ at ff, misses the 0.35 pJ budget.

**Latch flipped between large time steps.** The first cut showed the same false ``done`` in the
whole receiver at 4 uW (at +247 ns with 78 mV of overdrive, and at +421 ns with 30 mV), while the
comparator's outputs held the right decision. Its set-reset latch, a few fF a node, changed state
inside one 2 to 9 ns time step with no input moving. The same event run with a 1 ns step limit
gave a correct ``done`` 571 ns after switch 2 closed, at -12 mV. The latch's outputs now carry
their wiring estimate, 10 fF each, and the same event then ends at -1.5 mV with the receiver's
50 ns step limit.

**Offset runs with no value.** The offset bench held ``en`` high from t = 0, so the latch started
wherever the operating point left it. The bench now raises ``en`` at 0.5 us.

**Offset of the first layout.** The first drawn detector, its channel tracks in order of first
use, gave -7.0 to +12.6 mV (mean and 3 sigma of 30 samples at typical, extracted netlist) against
-7.3 to +8.4 mV from the schematic. The extraction put about 12 fF on ``dl`` and ``db`` and 17 fF on
the latch outputs (1 fF each had been estimated), and coupled the latch clock ``clkb`` to
``out_low`` alone (2.9 fF). Mirroring the preamplifier and the latch about the centre line still
gave -5.6 to +12.9 mV. Without mismatch the extracted detector then decided at +3.0 mV, against
+0.5 mV for the schematic, with 1.1 fF more on ``dl`` than on ``db``. A 0.67 fF capacitor added to
``db`` in a copy of that netlist moved it to +0.25 mV, about 2 mV per femtofarad of imbalance. Both
halves of each differential net now run the same length between full-width quiet tracks, and the
substrate rail joins the channel at both ends of the mirrored devices. ``dl`` and ``db`` then differ
by 0.2 fF and the offset without mismatch is 0 mV, but 30 samples still gave -8.9 to +10.5 mV
(mean +0.8 mV, sigma 3.2 mV). The halves had still run side by side (3.3 fF between ``dl`` and
``db``, 6.7 fF between the latch outputs), which adds to the differential load. A quiet track now
lies between the halves of each pair, and the same 30 samples give -7.8 to +9.8 mV (mean +1.0 mV,
sigma 2.9 mV). The row holds with 0.2 mV to spare, so the pair's area, not the layout, sets the
margin.

ring_osc
--------

**Ring bench measures that found nothing.** Control-language vectors named ``t1`` and ``t2`` met
the poly resistor model's own parameters of those names, and every measure in the first ring
bench failed. The bench now uses ``t_first`` and ``t_last``.

**Stall with one shared starving node.** The first ring pulled all stages down through one node
and settled at mid-rail (outputs 1.3 to 1.5 V). Each stage now has its own foot.

**Foot devices that did not mirror.** Feet of 0.42 um fingers against a diode of 5 um fingers ran
at a higher threshold, carried a few nA instead of about 100 nA and let the ring stop after three
cycles. Every foot and the diode now use 0.84 um fingers.

**Stall at low codes.** With starved feet and unstarved pull-ups, the stages stalled with their
low level near 1 V at code 0. The pull-ups are now starved too, by headers whose bias is fed by a
copy of the foot bank, so that header and foot carry equal currents at every code.

**Clock high while disabled.** An even number of buffer inversions left ``clk`` at vbat while the
ring was off. The buffer now has three.

**Mid-rail stall at ff.** Two starved stages in a row stalled at ff, 70 C, with every node between
1.4 and 2.5 V. At 3.0 V both devices of a stage are strongly on near mid-rail, so the stage's gain
collapses onto its current sources. Each starved stage is now followed by a restoring inverter, so
the next starved stage always sees a sharp edge, and the ring is a NAND and three such stages
(seven inversions). At code 8 it runs at 23, 9.5 and 52 MHz at tt, ss and ff. A 10 fF timing
capacitor on every ramp slowed it seven times and pushed the start past 250 ns, so the bias
resistor was doubled instead.

**Floating stages while disabled.** With every header and foot off, the stages floated into the
buffer's crowbar. The whole receiver drew about 2 uA from the battery in resonance, and one ring
start stalled after two edges, after which the detector, its clock held high, reported ``done``
with 193 uA still in the coil. Rest devices now hold every stage while ``en`` is low. The core
then draws 0.26 nA from vbat at typical and 3.4 nA at ff, 70 C, 3.0 V.

Power path
----------

**Model bin limit.** ngspice bins g5v0d10v5 on total width with a 100 um maximum, so w=150 nf=30
gave "could not find a valid modelname". The switch 1 NMOS is two instances of 75 um.

**False idle drain.** The first switch bench read 6.2 nA at typical. It was displacement current
in the deep n-well junctions (about 0.2 pF) while ``vc`` moved on residual coil current. Idle drain
is now taken with the tank at rest.

**Thick NMOS leakage.** At L = 0.5 um a thick NMOS leaks about 311 pA/um at ff, 70 C with 3 V
across it, against 11 pA/um at L = 1 um. Every vbat-domain NMOS that is off in idle uses L = 1 um.

**Switch 2 closing too early.** It closed 1.3 to 2.3 ns after switch 1 opened, with ``lx`` still
near 0 V. A delay on the falling edge of ``close2_b`` holds it back (4.7, 7.5 and 3.3 ns at tt, ss
and ff) while opening stays fast. ``lx`` is still 1.2 to 2.6 V below vbat when switch 2 closes,
because the switches add drain capacitance to ``lx``.

**Monitor threshold too high.** A stack of two thick NMOS tripped at 1.5 to 1.7 V and never at ss.
A wide thick NMOS over a thin lvt diode gives 1.07 to 1.36 V.

**Slow release on vdd loss.** With a 0.42/20 release PMOS, switch 2 opened only at vdd 0.35 V and
drew 53 pC at typical. The release PMOS is now 0.42/4.

**Start-up failure at ff.** A ``uic`` start with ``.ic`` stopped with "timestep too small" at
t = 0. The bench starts from an operating point.

**Switch 1 deep n-well in LVS.** Magic's SKY130 extraction has no device for a deep n-well's
junction to the substrate (it extracts ``diode_ps2dn`` only under the photodiode marker), so the
drawn switch 1 lacks the schematic's ``dsub`` and fails LVS on that device alone. The same layout
matches a copy of the schematic without ``dsub``. The drawn deep n-well is 311 um2 with an 82 um
perimeter, against the 900 um2 and 130 um that ``dsub`` assumes.

charge_timer
------------

**Energy above 1 pJ an event.** The high_po resistor's own capacitance (about 150 fF) is comparable
to the MIM capacitor and charges near vbat in every window, so shrinking the capacitor from 290 to
160 fF barely moved the energy (1.2 to 2.2 pJ). It is left as it is.
