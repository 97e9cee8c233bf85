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

**Power-up operating point.** The power-up deck's operating point converged only through
ngspice's transient fallback, which leaves latches wherever the solver put them, so its battery
charges (5.3, 4.5 and 10.3 pC at tt, ss and ff) were not the circuit's. Two things caused it. The
``arm_deep`` input of each core was left floating, a singular node (the log named ``arm1`` and
``arm3``), and the level-shifter latch of the first case was forced by ``.ic``. The arm inputs now
sit on 3 kohm to ground, as the sequencer's output holds them, and the latch is steered by
``.nodeset``. The operating point then converges by dynamic gmin stepping at every corner, and the
deck's log is read after each run (``op_fallbacks``, none allowed). The charges with the converged
start were 1.2, 1.8 and 28.3 pC at tt (power-up, attach, vdd loss), 0.8, 1.7 and 16.3 pC at ss,
and 11.0, 2.1 and 69.1 pC at ff (``signoff sim ... powerup``, schematic, before switch 1's drive
was changed).

**Energy created by a junction model.** Switch 1's p-well to deep n-well junction was the kit's
``pw2dn`` diode, whose series resistance of 0.9 nohm leaves a near-singular inner node. On ``vc``
it gave or took tank energy with the time step. In the whole receiver at 4 uW, removing it raised
the battery energy of one window pass by 6 to 7 efficiency points. The junction's capacitance at
its reverse bias, 150 fF from ``vc`` to ``vbat``, now stands in the core, and its leakage of a few
pA is left out. The charge decks print ``energy_balance_pj``, the loss inside the core over the
window, which a simulation that conserves energy keeps positive.

**Femtofarad nodes not watched by the step control.** With ngspice's default ``chgtol`` of 1e-14 C
the step control ignores charge changes on nodes of a few fF. Latches flipped inside one long step
with no input moving, and the detector decided against +30 mV, so charging windows ended with 92
to 135 uA still flowing into the battery. Every deck now runs with ``chgtol=1e-16``, set once in
the sign-off configuration. The first window pass at 4 uW, typical, then took 9 minutes for
69,000 time points, 40,000 of them inside the charging windows while the ring ran. The ring's
start delay cuts those.

**Step-size check.** Once, outside CI and with the KLU solver, charge_4u at typical ran one window at a fixed field of
65.6 mV with the usual 50 ns step limit and with 10 ns (``--emf 0.0656 --max-step 50e-9`` and
``10e-9``, the drawn switch 1, switch 2 and detector extracted, the rest schematic). Efficiency
read 58.026% and 58.032%, net energy 1405.3 and 1405.8 pJ, and the energy balance 720.3 and 720.2
pJ, so the figures do not move with the step.

**Calibration on a short pass.** A first pass of four events at the first-guess EMF came 3.5%
below 4 uW at typical, and the window pass corrected from it came 4.2% below, so the short pass
gave no better start than the first guess. Every calibration pass now runs the whole window, at
most three of them.

**P_IN still rough with the 20 MHz clock.** With the reference-biased ring at code 8 and a fixed
field, a 1.3% step up in EMF at 4 uW, typical, raised P_IN by 0.6% only, and at 2 uW, ss, V_BAT 2.5
V a 3.3% step raised it by 0.4%. Event energies alternated between 107 and 118 pJ with the coil
current left at opening (-15.8 and -4.6 uA) in the first of those passes, and drifted from 121 to
109 pJ as that current grew from -10 to -18 uA in the second. The left current is a sawtooth of
the clock phase at the decision, and about 10 uA of it moves the next event's input by 10%, so no
secant on the amplitude converges reliably in three passes. The bench's field now holds its level
on the energy received so far against the target, with a 200 us time constant and a +/-20% range,
so a single window pass brings P_IN to the target. Secant passes on the base amplitude remain for a
pass that still misses.

**Power-up deck run time.** With ``tran 0.2n 20u`` the step was capped at 0.2 ns, and three cores
took more than 20 minutes. The deck now caps the step at 10 ns (90 s at typical).

zero_cross
----------

**Offset over 15 mV at 3 sigma.** The first 30-sample offset run (``zcd_offset``, typical) gave a
mean of -3.8 mV and a sigma of 4.2 mV, so -16.4 mV at 3 sigma. The input pair (8 by 2 um each) and
the loads (1.5 by 4 um) shared the mismatch about equally. Both were doubled in area. Sigma fell
to 2.9 mV (-11.7 to +5.7 mV at 3 sigma), and the delay at the 2 uW code rose from 322 to 411 ns.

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

**Planted pair fault not caught once drawn.** The planted fault that shrinks the detector's input
pair to 2 by 2 um in the schematic was aimed at the offset row. In the clean-clone sign-off of
commit c88c98d the offset row simulated the drawn detector, whose pair keeps its size, so no item
went from pass to fail and the run ended SIGNOFF FAIL. The fault now stands in the detector's own
configuration, where LVS catches the disagreement in size.

**Offset runs with no value.** The offset bench held ``en`` high from t = 0, so the latch started
wherever the operating point left it. The bench now raises ``en`` at 0.5 us.

**Short precharge phase from the ring.** Clocked by the reference-biased ring with ``det_clk``
taken after its last stage, the clock was low for about 5 ns of a 48 ns period (code 8, tt), and
the preamplifier began each decision with ``dl`` 80 mV below ``db``. ``det_clk`` now comes from the
ring's middle stage, high for about 26 ns and low for 22 ns, and ``dl`` and ``db`` start each
decision within 3 mV of each other.

**Decisions with lx just above vbat at the clock edge.** With ``lx`` falling through ``vbat`` at
the receiver's slope (0.12 mV/ns at 2.5 V) and the crossing placed at four phases of the ring's
clock, the detector decided ``lx`` below ``vbat`` on an edge at which ``lx`` was still above it in
one phase of four at tt (1.4 mV) and ss (1.3 mV) and in two at ff (0.6 and 2.1 mV) (schematic,
vbat_detector bench). ``done`` follows the deciding edge by 12 to 15 ns, and ``lx`` falls by 1.5 to
2.2 mV over that time, so the comparator decides some nanoseconds into the evaluation phase and
not at the edge. The row
``detector_early_done`` fails for this. It is not mended, and the comparator is unchanged.

**Early decisions, four attempts.** Each attempt changed the detector's schematic only and ran
the vbat_detector bench (clocked by the ring, lx falling at the receiver's slope) at the three
sign-off corners with ``signoff sim ... --schematic``. The figures are the largest lx - vbat at
the deciding edge (tt, ss, ff) and the count of early decisions among the four phase cases.

.. list-table::
   :header-rows: 1

   * - variant
     - lx - vbat at the deciding edge
     - early decisions
     - clock to done
     - energy a cycle
   * - as drawn (tail 0.42/6)
     - 1.56, 1.43, 2.22 mV
     - 1, 1, 2
     - 21 to 24 ns
     - 2.0, 1.2, 4.5 pJ
   * - tail 0.42/3
     - 1.23, 1.18, 1.77 mV
     - 1, 1, 2
     - 7 to 8 ns
     - 1.3, 0.9, 2.7 pJ
   * - tail 0.42/1.5
     - 2.58, 1.07, 4.22 mV
     - 2, 1, 3
     - 5 to 6 ns
     - 1.3, 0.9, 2.3 pJ
   * - tail 0.42/1.5, vbat-side input 15.5 um
     - 2.57, 1.07, 4.22 mV
     - 2, 1, 3
     - 6 ns
     - 1.3, 0.9, 2.3 pJ
   * - tail 0.42/6, lx-side input 15 um
     - 2.96, 1.38, 2.21 mV
     - 2, 1, 2
     - 11 to 14 ns
     - 1.4, 0.8, 3.3 pJ

A shorter tail decides sooner after the edge but with less preamplifier gain, so the lx input's
kickback through its 350 ohm source (switch 2 and the pad) counts for more, and the early amounts
did not fall below 1 mV. A narrower lx-side input moved the decision the wrong way, so the
deliberate skew that would cure it is a wider lx side, about -2.5 mV in all. That skew would move
the mean of the offset row by as much, and with a 3 sigma of 8.8 mV the row (+/-10 mV) would fail
on its negative side. The cure needs offset margin first, a larger input pair, which costs
detector energy that is already over budget. The row stays open with the drawn detector's
figures, and the detector is unchanged.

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

**Offset at V_BAT 3.0 V.** The offset row was first run at the typical corner alone. On the
schematic at ff, 70 C and 3.0 V, with ``lx`` ramped from +400 to -400 mV (``vdet_offset_wide``, 30
samples), four samples decided ``lx`` below ``vbat`` at the first clock edge with ``lx`` 400 mV
above it, and the rest spread from -60 to +314 mV (tt -7.1 to +8.6 mV and ss -4.8 to +5.8 mV at 3
sigma). The pair's gates sit at vbat and its tail about 1.3 V below, so ``dl`` and ``db`` keep
their gain only while they stay a few hundred mV above the tail, and then fall onto it together.
The latch, 1 x 1 um reset devices against 1 x 1 um pmos on a 1 um tail, fired only once ``dl`` and
``db`` were down to about 1.4 V. At 3.0 V that is on the tail: with 5 mV at the input and no
mismatch, ``db`` - ``dl`` peaked at 65 mV 5 ns after the edge and was 0 mV when the latch split
at 13 ns, so the latch's own mismatch decided. At 2.25 and 2.5 V the split came at 72 and 30 mV.

The firing level is set by the reset devices, which hold the outputs down until ``dl`` and ``db``
weaken them, against the latch pmos. Weak reset devices against strong pmos fire the latch higher,
and the level rises with vbat as the pmos current does. The attempts below were run on the
schematic at the three sign-off corners (mean +/- 3 sigma of 30 samples, mV, tt / ss / ff). The
first rows used the bench's first ramps, +/-200 mV with fine steps of 0.25 or 0.5 mV. A sensitivity
run shifted one device's gate by 10 or 20 mV with no mismatch.

.. list-table::
   :header-rows: 1

   * - variant
     - offset, schematic
     - finding
   * - first cut
     - -7.2 to +8.6 / -4.8 to +5.7 / six samples past +200 mV
     - latch fires after the collapse at ff
   * - reset devices 0.42/2
     - -17.3 to +19.1 / -18.7 to +20.1 / -22.8 to +23.3 (27 samples at tt and ss, three fell outside that fine ramp)
     - fires at ``dl`` 2.25 V at ff, but the reset devices' own mismatch reaches the input
   * - reset devices 1/5, latch devices 2/2
     - -16.5 to +16.3 / -15.6 to +15.1 / -20.7 to +20.7
     - a 10 mV shift of one latch pmos moves the trip by 5 to 6 mV, because the 1 um tail leaves the pmos near threshold
   * - latch tail 4/0.5, latch pmos 1/2, reset devices 1/5
     - -7.1 to +7.6 / -6.2 to +6.5 / -9.2 to +10.3
     - the pmos at a large overdrive, 1 to 2 mV a 10 mV shift
   * - as above, pair 24/2, latch pmos 2/4, reset devices 1/6
     - -4.9 to +5.6 / -5.3 to +5.0 / -5.6 to +7.0
     - extracted, the latch had not decided 24 ns after the edge at tt and ss, and the extracted offset at ss read -15.9 to -4.6 mV
   * - tail 0.42/3, pair 32/2, latch pmos 2.8/2.8, reset devices 1.4/4.2 (used)
     - -4.0 to +6.1 / -3.9 to +5.4 / -4.3 to +8.2
     - extracted -4.2 to +6.8 / -4.7 to +6.3 / -4.4 to +8.5 mV, the latch deciding 15, 18 and 12 ns after the edge

In the design used, one latch pmos shifted by 20 mV moves the trip by 3.8, 3.0 and 5.3 mV (tt, ss,
ff), one reset device by 2.3, 1.5 and 2.3 mV, and the input pair by 20 mV. Clocked by the ring (code
8, delay code 2, enabled through 2 kohm), as the core clocks it, the schematic read -5.0 to +7.9,
-4.9 to +7.0 and -5.2 to +9.5 mV over its own 30 samples, whose draws differ because the ring's
devices take their share of each seed. The mean of +1 to +2 mV is the kickback of the falling
``dl`` into ``lx`` through its 350 ohm source. With 1 ohm there the nominal trip is +0.4 mV at every
corner, against +1.1, +1.1 and +1.9 mV. The figures above repeat to the digit at a 0.1 ns step
limit (six samples at ff). The energy a clock cycle is 2.3, 1.6 and 4.2 pJ extracted (tt, ss, ff),
against 2.0, 1.2 and 4.5 pJ before, because the latch's larger current runs through the reset
devices until it fires. In the clean-clone sign-off of cb5bc4d the efficiency at 4 uW read 52.2,
57.2 and 40.8% (tt, ss, ff) against 53.4, 58.6 and 40.1% at 1ba999c, and net energy at 1 uW 200 pJ
against 222 pJ, with every row held.

**Offset row on the schematic.** The row was first placed in a configuration of kind analog with
the detector undrawn (``layout = ""``). There the row itself reads "not measured" until a layout
exists, and only its schematic item is judged, so it could never pass. It now stands in a
configuration of kind models, ``signoff/vbat_detector_schematic.toml``, which simulates the
schematic and judges the row itself.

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

**Battery drain through a floating ring after vdd loss.** With the reference-biased ring, the
power-up deck's vdd-loss case drew 370 pC from the battery at ss, 0 C (row limit 100 pC, the
drawn driver extracted, ``signoff sim ... powerup --corner ss_0C_1v62``), and 130 pC in the
schematic crossing run at the same settings. A 19 uA current kept flowing long after switch 2 had
opened. With vdd gone the ring's bias collapses, the second and third ramps, held low only by
their starved sources while the ring is stopped, floated, and their restoring inverters drew
crowbar current. The second and third stages now rest on ``en_n``, as the first does on ``go_n``,
and the case draws 27.7 pC at ss and 60.7 pC at ff. The power-up deck's reference now also falls
with vdd, as it is drawn from the 1.8 V supply. That change alone left the case at 370 pC.

**Start delay broken by the KLU solver.** The rest devices first seemed to break the ring: at ss
its start delay at code 1 never ended in ring_start's first event, and at ff the ring bench's ring
did not run. The runs used ngspice's KLU solver, set for every deck a little earlier to save 15%
of CPU time. The ring as it was before the rest devices, run the same way, gave a code 1 delay of
546 ns at ff against 137 ns and no clock at code 3, and with the default sparse solver the ring
with its rest devices gives 137 and 330 ns at ff and 158 and 356 ns at ss. KLU is no longer used.
The charge runs quoted in the README were made with KLU, before it was dropped, and its step check
agreed within 0.006 points.

**Spread and slow start of the resistor-biased ring.** The ring took its current from a
res_xhigh_po resistor on vbat, switched on by ``sw2_on``. In the whole receiver it ran at 9.5 to 52
MHz at code 8 over the corners, its first periods at ff were 7, 9, 11 and 20 ns before it settled
near 50 ns, and at ss the first ``det_clk`` edge came about 150 ns after ``sw2_on``. The ring now
mirrors 20 nA from the 10 nA reference on vdd into an NMOS diode that stays biased between events,
and only its pull-downs are starved.

**Charge sharing at the foot.** The first reference-biased cut kept the stage NMOS above the
starved sources. Each foot node, about 15 fF of drain, rose to about 1 V as the stage turned on,
so the ramp fell by charge sharing and not at I/C. It ran at 112 MHz at code 9 and 15 MHz at code
0 (schematic, tt, ring bench). The sources now sit above one switch at the foot.

**Bias pulled down by the floating source node.** With the switch at the foot, the common source
node floated up to 0.45 V while the stage was off. Each time the switch closed, the sources pulled
the bias node down by about 30 mV, so over 400 ns the bias fell from 0.68 to 0.53 V and a ramp
took 100 ns to fall (schematic, tt, code 9, a single-ring deck). A bleed of four diode fingers now
holds that node within 0.1 V of vss. The ramps rest low while the ring is stopped, so no source
draws current from vbat in idle.

**Mid-rail stall at ff with the loop closed from a ramp.** A five-inversion ring, closed from the
last ramp straight into the first stage, stalled at ff, 70 C with its ramps between 0.4 and 1.4 V
and no clock edge at code 9 (schematic, a single-ring deck). The loop is now closed through the
buffer's first inverter, seven inversions, and every starved stage is driven by a restored edge.
Code 9 then ran at 15.1, 14.6 and 14.2 MHz at tt, ss and ff.

**Code range too narrow.** With bank units of three diode fingers the ring spanned 5.5 to 21.6 MHz
at tt. The units are now six fingers and the base eleven, which gives 4.5 to 28.6 MHz and 20.6 MHz
at code 8.

**Start delay steps of 75 ns.** With 22 fF timing units the delay at codes 1, 3 and 7 was 126, 276
and 572 ns at tt (schematic, ring_start). The units are now 3.8 by 3.8 um, which gives 150, 345 and
734 ns.

**Second event later than the first.** With en low for 2 us between two events, the code 7 delay
of the second was 604 ns against 572 ns at tt, because the bias node settles over microseconds
after an event. The bench now holds en low for 10 us, the shortest gap in the receiver, and the two
events agree within 0.5%.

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

**Switch 1 open at the tank's peaks.** With the NMOS gate of switch 1 driven from vdd, the swing
bench (V_C swept from -1 to +1 V with 10 uA through switch 1 in either direction) gave R_SW1 up to
42 kohm at ss, 0 C, 1.62 V and 938 ohm at typical, with 143 mV of forward bias on the NMOS drain
junction at ss, because the gate stood only 0.6 V above V_C = +1 V. Near zero it read 48 ohm at ss.
The PMOS, its gate at 0 V and its n-well on vbat, conducts only above about 1.3 V and does not help
there. The gate ``g1n`` now swings from 0 V to vbat through three thick-oxide stages. R_SW1 is at
most 22, 20 and 18 ohm for abs(V_C) up to 0.3 V and 57, 34 and 24 ohm over +/-1 V at ss, tt and ff
(schematic), and no gate sees more than vbat + 1 V (4.0 V at ff). The switch keeps its 150 um NMOS,
because each ohm of R_SW1 costs about 0.6 pJ in a 65 us build-up at 60 mV of field, well above the
1 pJ an event that the vbat-level gate adds. In a stall the tank can swing to about -2 V at 4 uW,
where the gate sees vbat + 2 V (5.0 V at 3.0 V), so the stall case of the design review's gate
stress item is open again.

**Close delay at ss with the vbat-level gate.** ``g1n_b``, which lets switch 2 close once switch 1
is off, is now a thick-oxide inverter on vdd that reads ``g1n``. It must stay on vdd, because the
release PMOS ``xrw`` holds switch 2 off when vdd collapses only through it. With a 0.42 um pull-up
the close delay rose from 7.5 to 8.6 ns at ss (switch_drive, schematic). A 1 um pull-up gives 5.0,
8.0 and 3.6 ns at tt, ss and ff. The return gap, timed from ``g2a`` to ``g1n`` rising through half
of vbat because only the NMOS conducts near V_C = 0, is 2.7, 3.4 and 2.2 ns. In the supply-monitor
bench's vdd-loss case switch 2 still opens at vdd 0.71 V at typical, and 23.7 pC is drawn at
typical and 47.9 pC at ff, against 0.72 V, 22.5 pC and 46.7 pC with the vdd-level gate. The
power-up bench draws 4.1, 4.3 and 11.0 pC at tt, ss and ff.

**Gate energy from the battery.** The switch drive bench gives 5.1, 4.0 and 8.0 pJ an event from
vbat and 0.13, 0.10 and 0.20 pJ from vdd at tt, ss and ff (3.96 pJ in all at typical with the
vdd-level gate).

**Swing bench measures that found nothing.** The kit defines a two-argument ``max`` function, which
hides ngspice's one-argument vector ``max`` ("no function as max with that arity"). The benches use
``vecmax`` and ``vecmin`` on vectors.

**Forward bias read as negative.** With the test current in one direction only, the largest
junction bias was the NMOS drain junction reverse-biased by I R_SW1 (-0.14 mV at typical), and
sign-off rejects a figure that meets its maximum only by being negative. The swing bench now drives
two copies, one with the test current in each direction.

**Well junction and tank energy.** The kit's p-well to deep n-well diode under switch 1 (pw2dn, rs =
0.9 nohm) gave or took tank energy with the time step, so its 150 fF stand in as a capacitor from
``vc`` to vbat, in the core and beside switch 1 in every block bench. The build-up bench runs the
tank from rest for 65 us through switch 1 and through a plain resistor of the same resistance, and
compares the field's energy less the coil loss and the stored energy with the switch's own
dissipation.

.. list-table::
   :header-rows: 1

   * - corner
     - switch 1 loss
     - error, 50 ns step
     - error, 5 ns step
     - resistor error, 50 ns / 5 ns
   * - tt 27 C 1.80 V
     - 11.34 pJ
     - +0.104%
     - -0.006%
     - +0.108% / +0.001%
   * - ss 0 C 1.62 V
     - 12.04 pJ
     - +0.096%
     - -0.005%
     - +0.102% / +0.001%
   * - ff 70 C 1.98 V
     - 10.75 pJ
     - +0.110%
     - -0.005%
     - +0.115% / +0.001%

The error moves alike for the switch and the resistor, so it is the integration's and not the
switch's. The 5 ns figures are from the same deck rerun by hand with the step limit changed.

**Switch 1 deep n-well in LVS.** Magic's SKY130 extraction has no device for a deep n-well's
junction to the substrate (it extracts ``diode_ps2dn`` only under the photodiode marker), so the
drawn switch 1 lacks the schematic's ``dsub`` and fails LVS on that device alone. The same layout
matches a copy of the schematic without ``dsub``. The drawn deep n-well is 311 um2 with an 82 um
perimeter, against the 900 um2 and 130 um that ``dsub`` assumes.
The junction now stands in the core with the drawn area and perimeter. Written there as a diode
element, it stopped the power-up bench at tt with "could not find a valid modelname", on the
schematic and on the extracted netlists alike, because the kit gives this diode only as a
subcircuit. It is now instantiated as that subcircuit (``xsub_switch1``).

**Switch driver layout rules.** The first drawing of the switch driver failed Magic's DRC in two
places. The 0.15 um gates of the level shifter's thin-oxide inverter had poly contacts wider
than the gate (licon.1 and licon.8), and now get a poly pad at the contact. The thick PMOS on
vdd (``xsp``, ``xlp``) and those on vbat sat in n-wells 1.54 um apart, below the 2.0 um that
Magic requires between high-voltage n-wells (nwell.8). The gap is now 4.6 um, and the delay
capacitor sits in the NMOS row under it. The thick-oxide and hvntm layers are drawn only around
the thick devices, so the thin-oxide inverter lies outside them.

**Closing delay shortened.** In the core's wiring switch 2 closed 10.04 ns after switch 1 opened
at ss (9.85 ns on the switch_drive bench with the drawn driver extracted). With xrn3 at l=0.8 the
bench gave 7.59 ns at ss, at l=0.5 6.53 ns, and at l=0.5 with the MIM capacitor cut from 3.5 to
3.0 um square 6.01 ns (w=0.6 with the old capacitor gave 5.99 ns). The last is drawn. The delay is
now 3.93, 6.00 and 2.91 ns on the bench and 4.08, 6.16 and 3.04 ns in the model bench's
charging-event deck (tt, ss, ff, run by hand). ``lx`` is 2.05, 1.51 and 2.69 V below vbat when
switch 2 closes, against 1.74, 0.97 and 2.44 V before, which costs 1.4 to 1.5 pJ more an event
(1/2 C_lx dV^2 with 2.3 pF), about 0.6% of 4 uW.

**Stall with vdd absent.** Switch 1 stayed closed with vdd absent, so the field rang the tank up,
and switch 1's NMOS gate, driven at vbat, would have seen vbat plus the tank's swing. ``vdd_ok`` is
now a fourth input of the gate that makes ``open1``, and switch 1 is held open while ``vdd_ok`` is
low. On the stall bench at 58.2 mV of field (the level that charge_4u's calibration held at ff),
the largest gate-to-channel voltage on ``lx`` and ``vc`` with vdd absent is 2.56, 2.31 and 3.06 V
(tt, ss, ff). Those are the gates of the off PMOS devices at vbat, and V_C stays below 0.14 V (a
steady level from leakage at ss, flat within 3 uV over 100 us). Between 130 and 150 us the V_C
peaks of the first stall deck moved from +0.9139/-0.9655 V at a 100 ns step limit to
+0.9141/-0.9656 V at 20 ns. The stall deck was first one deck with both cases over 1.21 ms (about
ten minutes a corner, nearly all of it the reset case ringing up).

**Stall bench energy balance.** The stall bench first printed no energy balance. It now prints the
loss inside each core over the run (field, battery and supply in, less the coil's and battery's
resistance, the reference and the change in stored energy): 0.44, 0.32 and 2.56 pJ with vdd absent
and 110, 100 and 122 pJ in reset at tt, ss and ff (``signoff sim`` by hand, drawn blocks
extracted), positive at every corner. This bench change came after the clean-clone run of 9271cd5
and has not been through CI.

**Stall in reset.** With vdd present and ``charge`` held low, switch 1 stayed closed and the tank
rang up to 1.74, 1.44 and 2.03 V (tt, ss, ff, 1.21 ms). At ff and 3.0 V switch 1's NMOS gate passed
5.0 V 819 us after the field started and settled at 5.03 V (an early run with a 65.6 mV field gave
5.22 V at 439 us). A bound on the time in reset was first written into the datasheet, but the
design review of this change (F2) showed 2.17 V and 5.17 V at ff and 0 C, where the switch is
faster, so no time bound holds at every corner. The supply monitor now reads ``rst_n`` in place of
vdd. The chip's reset is low whenever vdd is, so ``vdd_ok`` falls in reset as with vdd absent, and
both switches stay open. The monitor's input was only ever a gate, so the cell itself is unchanged
but for its port's name. On the stall bench, which now holds both cases in one 0.61 ms run, the
reset case reads the same as the vdd-absent case (2.56 and 3.06 V at tt and ff, V_C below 15 mV),
and the power-up bench reads 25.5 and 62.7 pC at ss and ff as before.

**vdd lost mid-window.** Switch 1 now stays open after switch 2 opens, and the coil current
reverses through the junction from ``vc`` into ``lx``. ``lx`` falls 0.55 to 0.64 V below ``vc``, the
same as before (0.54 to 0.65 V). The power-up bench's battery charge is 30.8, 25.3 and 62.2 pC
(31.4, 27.7 and 60.7 before), and the coil current left 20 us after the loss is 1.6 to 10.8 uA
where it was up to 157 uA.

**Close delay of the drawn driver.** The first drawn switch driver gave a close delay of 12.5 ns
at ss, 0 C, 1.62 V (extracted, switch_driver_timing bench), against 7.5 ns from the schematic
without its estimated wire loads. Magic put 21 fF on ``close2_b``, 20 fF on ``close2`` and 11 fF
on ``g1n_b``, where 3, 3 and 0 fF had been estimated. Each net had its own channel track in
order of first use, the fast nets of the closing edge lay next to their own inputs (5.1 fF
between ``close2`` and ``g2a``), and the PMOS row reached the channel on met3 drops up to 15 um
long. In the extracted netlist with every wiring capacitor removed the delay was 7.47 ns, and
removing only those of ``g1n_b`` or of ``close2_b`` saved about 0.14 ns per femtofarad. The
following changes were extracted and simulated at ss in turn.

.. list-table::
   :header-rows: 1

   * - layout
     - ``close2_b``
     - ``close2``
     - ``g1n_b``
     - close delay at ss
   * - one track a net, in order of first use
     - 20.9 fF
     - 20.2 fF
     - 10.6 fF
     - 12.5 ns
   * - nets with disjoint spans share a track, fast nets between supplies or static nets
     - 15.9 fF
     - 15.9 fF
     - 9.9 fF
     - 11.5 ns
   * - each NMOS directly under its PMOS
     - 13.1 fF
     - 12.8 fF
     - 7.1 fF
     - 10.5 ns
   * - one gate bar a device, tracks 0.2 um wide
     - 12.4 fF
     - 10.5 fF
     - 6.8 fF
     - 10.3 ns
   * - NMOS hung from a common top edge, under the channel
     - 11.6 fF
     - 9.8 fF
     - 5.9 fF
     - 10.0 ns
   * - MIM capacitor in the NMOS row beside its stack, vss joined on the rail
     - 10.0 fF
     - 9.4 fF
     - 5.7 fF
     - 9.80 ns

The last layout gives 6.19, 9.80 and 4.43 ns at tt, ss and ff, and a return gap of 3.26, 4.12 and
2.54 ns, with 163 fF of wiring capacitance in all. The close delay holds at ss with only 0.2 ns
to spare, and every further femtofarad on ``g1n_b`` or ``close2_b`` costs about 0.14 ns there.

In the switch drive bench at tt, with the extracted driver and switches, switch 2 closes 6.21 ns
after switch 1 opens and switch 1 closes 3.36 ns after switch 2 opens, against 5.0 and 2.7 ns from
the schematic with its estimated wire loads. The gate energy is 6.17 pJ an event (6.00 pJ from
vbat). The power-up bench at tt draws 31.4 pC in its vdd-loss case with the extracted driver and
28.9 pC with the driver's schematic, so the drawn driver adds 2.5 pC there. Both figures are well
above the 4.1 pC noted above from the schematic, and that rise is not yet explained.

charge_timer
------------

**Energy above 1 pJ an event.** The high_po resistor's own capacitance (about 150 fF) is comparable
to the MIM capacitor and charges near vbat in every window, so shrinking the capacitor from 290 to
160 fF barely moved the energy (1.2 to 2.2 pJ). It is left as it is.

Corner crossings
----------------

The sign-off corners pair slow transistors with the low supply, the low battery, cold and high
passives, and fast transistors with the opposite. Nine block benches were also run once at the
crossings of the specification's ranges (vdd 1.62 to 1.98 V, V_BAT 2.25 to 3.0 V, 0 to 70 C). These are schematic runs outside CI, configured in
``tests/cases/crossings.toml``, which CI never reads. The whole-receiver benches (charge_4u,
charge_2u, charge_1u and idle), the mismatch benches zcd_offset and vdet_offset and
switch1_buildup were not run at these corners. The redrawn V_BAT detector's schematic offset bench,
vdet_offset_wide, was.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - vdd
     - V_BAT
     - res and cap
   * - ss_0C_1v62_vbat2v25
     - ss
     - 0 C
     - 1.62 V
     - 2.25 V
     - high
   * - ss_0C_1v62_vbat3v0
     - ss
     - 0 C
     - 1.62 V
     - 3.0 V
     - high
   * - ff_70C_1v62_vbat2v25
     - ff
     - 70 C
     - 1.62 V
     - 2.25 V
     - low
   * - ff_70C_1v62_vbat3v0
     - ff
     - 70 C
     - 1.62 V
     - 3.0 V
     - low
   * - ff_res_high
     - ff
     - 70 C
     - 1.98 V
     - 3.0 V
     - high
   * - ss_res_low
     - ss
     - 0 C
     - 1.62 V
     - 2.25 V
     - low

The first corner has the same settings as the ss sign-off corner and is kept as the reference for
the others. Each bench was run at all six corners, two at a time::

    signoff sim tests/cases/crossings.toml BENCH \
        --corner ss_0C_1v62_vbat2v25,ss_0C_1v62_vbat3v0,ff_70C_1v62_vbat2v25,ff_70C_1v62_vbat3v0,ff_res_high,ss_res_low \
        --out build/crossings/BENCH -j 2

with BENCH one of zero_cross, switch_drive, switch1_swing, supply_monitor, vbat_detector,
ring_osc, ring_start, charge_timer and powerup. The rows are those of the sign-off configuration
on these benches, and sw2_off_current is taken at 70 C at every corner, as its row sets. A miss is
marked in the table and stays as a row of the crossing configuration.

.. list-table::
   :header-rows: 1

   * - row (bench.figure)
     - limit
     - ss_0C_1v62_vbat2v25
     - ss_0C_1v62_vbat3v0
     - ff_70C_1v62_vbat2v25
     - ff_70C_1v62_vbat3v0
     - ff_res_high
     - ss_res_low
   * - arm_deep_level (``zero_cross.arm_deep_mv``)
     - >= 150 and <= 250 mV
     - 227
     - 227
     - 170
     - 170
     - 236
     - 170
   * - arm_deep_holds_residual (``zero_cross.falls_170mv``)
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - return_gap (``switch_drive.t_sw2off_to_sw1on_ns``)
     - <= 30 ns
     - 3.38
     - 2.14
     - 3.19
     - 2.17
     - 2.18
     - 3.39
   * - close_delay (``switch_drive.t_sw1off_to_sw2on_ns``)
     - <= 10 ns
     - 8.02
     - 6.71
     - 5.33
     - 4.68
     - 4.08
     - 6.94
   * - rsw1_near_zero (``switch1_swing.rsw1_max_near_zero_ohm``)
     - <= 60 ohm
     - 22.3
     - 15.7
     - 24.6
     - 18.0
     - 18.0
     - 22.3
   * - rsw1_swing (``switch1_swing.rsw1_max_ohm``)
     - <= 500 ohm
     - 56.9
     - 21.5
     - 49.4
     - 23.9
     - 23.9
     - 56.9
   * - switch_junction_forward (``switch1_swing.junction_forward_mv``)
     - <= 300 mV
     - 0.569
     - 0.215
     - 0.494
     - 0.239
     - 0.239
     - 0.569
   * - switch_gate_stress (``switch1_swing.gate_stress_v``)
     - <= 5.0 V
     - 3.25
     - 4.00
     - 3.25
     - 4.00
     - 4.00
     - 3.25
   * - sw2_off_current (``switch1_swing.sw2_off_current_na``)
     - <= 1 nA
     - 0.0037
     - 0.0046
     - 0.006
     - 0.0072
     - 0.0072
     - 0.0037
   * - ``supply_monitor.battery_charge_pc``
     - no row, pC
     - 19.0
     - 21.7
     - 17.2
     - 32.9
     - 48.9
     - 17.4
   * - detector_early_done (``vbat_detector.false_done``), first cut
     - <= 0
     - 1 (miss)
     - no figure (miss)
     - 1 (miss)
     - no figure (miss)
     - no figure (miss)
     - 1 (miss)
   * - detector_early_done, redrawn detector
     - <= 0
     - 1 (miss)
     - 1 (miss)
     - 1 (miss)
     - 2 (miss)
     - 2 (miss)
     - 1 (miss)
   * - vbat_detector_offset_corners (``vdet_offset_wide.offset_mv``), redrawn detector, mV
     - +/-10
     - -3.9 to +5.4
     - -2.7 to +6.2
     - -5.2 to +6.9
     - -4.3 to +8.2
     - -4.3 to +8.2
     - -3.9 to +5.4
   * - ring_frequency (``ring_osc.freq_mhz``)
     - >= 14.4 and <= 26.8 MHz
     - 18.7
     - 20.1
     - 19.7
     - 18.7
     - 19.4
     - 19.4
   * - ring_first_period (``ring_osc.first_period_ratio``)
     - >= 0.7 and <= 1.3
     - 0.976
     - 0.967
     - 0.981
     - 0.967
     - 0.973
     - 0.967
   * - ring_idle_battery (``ring_osc.idle_na``)
     - <= 1 nA
     - 0.077
     - 0.457
     - 0.204
     - -0.191
     - 0.099
     - -0.064
   * - ring_start (``ring_start.start_ns``)
     - <= 100 ns
     - 10.9
     - 5.74
     - 8.11
     - 4.80
     - 5.16
     - 11.0
   * - start_delay_code7 (``ring_start.delay_ns_code7``), first run
     - >= 549 and <= 915 ns
     - 743
     - 741
     - 645
     - 645
     - 975 (miss)
     - 557
   * - start_delay_code7, after the start-delay change below
     - >= 549 and <= 915 ns
     - 795
     - 795
     - 574
     - 574
     - 870
     - 614
   * - charge_timer_window (``charge_timer.timeout_us``)
     - >= 1.5 and <= 2.3 us
     - 2.07
     - 2.43 (miss)
     - 1.53
     - 1.76
     - 3.12 (miss)
     - 1.19 (miss)
   * - powerup_battery_charge (``powerup.battery_charge_pc``), first run
     - <= 100 pC
     - 130 (miss)
     - 26.7
     - 20.7
     - 39.1
     - 55.5
     - 119 (miss)
   * - powerup_battery_charge, ring's stopped stages held and start-delay change
     - <= 100 pC
     - 22.2
     - 27.0
     - 20.1
     - 41.1
     - 57.6
     - 20.6
   * - powerup_no_fallback (``powerup.op_fallbacks``)
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

**V_BAT detector at the crossings.** With a 3.0 V battery the first cut gave no figure at three
crossings. The redrawn detector was run with the vbat_detector and vdet_offset_wide benches at all
six on commit cb5bc4d (schematic, the latter with 30 samples a corner). It decides in every case,
with lx up to 1.3, 0.4, 0.3, 2.1, 2.6 and 0.7 mV above vbat at the deciding edge, and takes 1.2 to
3.7 pJ a clock cycle. The offset row holds at every crossing. The detector has no vdd or passive
in its path, so the crossings that share a battery and a transistor corner read alike.

**Start delay over the range crossings.** The delay at code 7 was 557 to 743 ns at five crossings
and 975 ns at ff_res_high (ff, 70 C, 1.98 V, high passives), over the row's 915 ns. Three terms
add there. The MIM corners take a 3.8 um unit from 26.5 fF (low) to 36.5 fF (high), a ratio of
1.38, of which the edge term is about a quarter. The trip point of the threshold inverter was 0.37
vdd (0.617 V at ss, 0.728 V at ff and 1.98 V). The timer current, read through 0 V sources in a
one-ring deck, was 235 nA at ss, 214 nA at tt, 202 nA at ff and 190 nA at ff and 1.62 V, against
200 nA designed. The foot was one w=10 nf=10 device and its diode w=1, and ngspice bins these
models on total width, so the mirror ratio came to 11.7 at ss and 10.0 at ff. The sign-off corners
pair ss with high MIM and ff with low MIM, so the excess current at ss hid the high capacitance
there. At ff_res_high nothing offsets the high capacitance and the 1.98 V trip point.

The attempts, in a one-ring deck with ring_start's ``sw2_on`` inverter and 10 nA reference (its
code 7 delays agree with ring_start within 4 ns), in ns:

.. list-table::
   :header-rows: 1

   * - design
     - code 2 at tt, ss, ff
     - code 7 at ss_res_low, ff_70C_1v62, ff_res_high
   * - as it was
     - 245.6, 259.6, 234.0
     - 553, 644, 972
   * - foot as ten separate w=1 devices
     - 245.6, 297.4 (+15%), 207.8 (-11%)
     - 638, 573, 863
   * - and one MIM plate a bit (1, 2 and 4 units)
     - 246.3, 294.6 (+13%), 209.6 (-10%)
     - 649, 582, 849
   * - and an nfet_01v8 cascode (w=8 l=0.5, gate on the bias) under the foot
     - 238.5, 261.0, 232.5
     - 629, 653, 1005 (miss)
   * - plates, separate foot, threshold pfet_01v8 w=1.26 l=1
     - 282.2, 321.7, 257.7
     - 691, 638, 964 (miss)
   * - the same with twelve foot devices and plates 4.5% larger
     - 240.3, 275.6 (+6%), 215.2 (-8%)
     - 598, 550, 828
   * - twelve foot devices, plates 6.5% larger, threshold pfet w=0.42 l=1 and nfet w=0.42 l=3
     - 243.6 (-1%), 279.3 (+8%), 221.2 (-5%)
     - 614, 574, 870

With separate foot devices the current follows the foot's drain voltage, about 14% a volt. That
voltage is vdd less the pfet diode, 0.58 V at ss and 1.09 V at ff and 1.98 V, so the current is
202 nA at ss and 228 nA at ff. This alone holds code 7 at every crossing but moves code 2 by +15%
at ss and -11% at ff. A cascode under the foot brought code 2 back within 3% and took ff_res_high
to 1005 ns again. Wider cascodes (w=16 and 40) shortened code 2 by 28% and 91%, because their
source node's charge reached the timer when the ring was enabled. The design that stands makes the
trip point follow both thresholds: the threshold pfet has three times the nfet's W/L, and the trip
point is 0.658 V at ss and 0.647 V at ff and 1.62 V, 0.737 V at tt and 0.839 V at ff and 1.98 V.
Whole plates cut the MIM ratio for code 7 from 1.38 to 1.33. The margins left are 24 ns at
ff_70C_1v62 and 45 ns at ff_res_high. ring_start at the sign-off corners gives code 7 at 717.6,
795.6 and 662.4 ns (tt, ss, ff), and ring_osc 20.54, 18.60 and 20.53 MHz. The ring's vdd charge
in a 1 us event at code 2 rose from 629, 615 and 694 fC to 731, 653 and 870 fC at tt, ss and ff
(timer current and the threshold inverter's crowbar current). Its current with the ring stopped
is unchanged. The same binning on total width applies to the ring's own starved sources and its
bleed device, which were left as they are.

**Battery charge at power-up, rerun.** With the ring's stopped stages held, the schematic crossing
run drew 22.2, 26.4, 20.4, 41.9, 59.0 and 20.8 pC (vdd-loss case, the largest) at
ss_0C_1v62_vbat2v25, ss_0C_1v62_vbat3v0, ff_70C_1v62_vbat2v25, ff_70C_1v62_vbat3v0, ff_res_high
and ss_res_low, against 130 and 119 pC before at the first and last. After the start-delay change
it drew 22.2, 27.0, 20.1, 41.1, 57.6 and 20.6 pC, so powerup_battery_charge holds at every
crossing.

**Charge timer window.** The trip point at vbat less a pfet threshold offsets the RC corner only
while the transistors and the passives move together. Fast transistors with high passives both
lengthen the window (3.12 us at ff_res_high), and slow transistors with low passives both shorten
it (1.19 us at ss_res_low). A 3.0 V battery at ss lengthens it to 2.43 us, because the trip point
is a larger fraction of a higher vbat. These three cases miss charge_timer_window.

**Charge timer at the crossings, three attempts.** The kit's passives alone set a spread that the
window cannot hold. In the present network, with an ideal step and a trip at half of vbat, the
time runs from 838 ns (res and cap low, 0 C) to 1602 ns (res and cap high, 70 C), a ratio of 1.91
against the 1.53 of charge_timer_window. The high_po sheet resistance moves from 277 to 370
ohm/sq (1.34), the MIM capacitance by 1.25 to 1.31 with its area, and the resistor's own
capacitance to the substrate by 1.47. Poly width follows the transistor corner and adds about 6%
between ss and ff at 0.35 um, and the high_po temperature coefficient adds 3.6% over 0 to 70 C.
Each passive corner appears with ss at 0 C and with ff at 70 C, and with both batteries, so only
another passive can track it. Three designs were run with the charge_timer bench at the three
sign-off corners and the six crossings (``signoff sim``, schematic). Their netlists are kept in
``tests/cases/charge_timer``, and the block is unchanged.

.. list-table::
   :header-rows: 1

   * - design
     - ss_0C_1v62
     - ss_0C_1v62_vbat3v0
     - ff_res_high
     - ss_res_low
     - range over nine corners (us)
     - energy_normal_pj
   * - trip at vbat less a pfet threshold (kept)
     - 2.07
     - 2.43
     - 3.12
     - 1.19
     - 1.19 to 3.12
     - 1.1 to 2.2
   * - a third of vbat from equal high_po resistors, comparator, MIM capacitor
     - 2.74
     - 2.70
     - 2.93
     - 1.57
     - 1.57 to 2.93
     - 3.4 to 7.8
   * - the same with pfet gate capacitance in inversion
     - 2.98
     - 2.99
     - 3.25
     - 2.05
     - 2.05 to 3.25
     - 2.9 to 6.1
   * - the same with half of the divider's upper leg in res_iso_pw
     - fired early
     - not run
     - not run
     - not run
     - none
     - none

With the trip fixed by like devices, the MIM design keeps the full spread of the passives. Gate
capacitance removes the capacitor corner and leaves a ratio of 1.59. In an ideal-threshold run the
resistor with its own capacitance gave 1.36, poly width and temperature 1.11 and the battery 1.03.
The comparator and the divider's settling add the rest, and the divider and the comparator tail
draw as much charge as the ramp (0.55, 0.37 and 0.54 pC at tt). The p-well resistor has a wider
corner spread (3816 ohm/sq, +/-27%) and a temperature coefficient of 3531 ppm/K, so it lowers the
trip point where the timing resistor is high or hot. It fired 0.47 us into the normal window at tt
and 0.37 us at ss, most likely because its junction capacitance to the deep n-well holds the
reference below the ramp. That cause was not confirmed in the waveforms, its ff run was stopped
after more than 14 CPU-minutes, and its crossings were not run. The first attempt read an idle
drain of -0.21 nA at tt, which is not explained. The window can be held only by a passive
compensation that does not load the reference, by a trim, or by a wider window. The row's limit
stays, and the three crossing misses stay listed in ``signoff/pending``.

**V_BAT detector.** With a 3.0 V battery (ss_0C_1v62_vbat3v0, ff_70C_1v62_vbat3v0 and
ff_res_high), done never rose in the first phase case although lx crossed vbat (at 502 ns at ss),
so the bench stopped with "case 0 has no done or no zero crossing" and gave no figure. The three
other phase cases were not reached. With a 2.25 V battery, one phase case of four decided with lx
above vbat at the deciding det_clk edge, by 0.22 mV at ss_0C_1v62_vbat2v25, 1.38 mV at
ff_70C_1v62_vbat2v25 and 1.14 mV at ss_res_low, so detector_early_done is missed at every
crossing. Note that ss_0C_1v62_vbat2v25 has the settings of the ss sign-off corner.

**Supply monitor.** The supply-monitor bench has no row of its own. It ran at every crossing, and
its battery charge over power-up, battery attach and vdd loss is in the table for comparison with
the power-up bench. Its drain from vbat is 0.011 to 0.13 nA except at ff_70C_1v62_vbat3v0
(1.8 nA).

**Start delay with the passives against the transistors.** In the first run the delay at code 7
was 557 to 743 ns at five crossings and 975 ns at ff_res_high, the only crossing that combines high
MIM capacitance with the 1.98 V supply, which missed start_delay_code7. It was mended (start delay
over the range crossings, above).

**Battery charge at power-up.** In the first run nearly all of the charge was drawn in the vdd-loss
case, 130 pC at ss_0C_1v62_vbat2v25 and 119 pC at ss_res_low against 21 to 56 pC at the other
crossings, so powerup_battery_charge was missed at both slow corners with a 2.25 V battery. The
rerun after the ring's stopped stages were held meets it (above). Power-up alone draws
0.5 to 2.8 pC and battery attach 2.2 to 3.0 pC.

CI time
-------

**Sign-off over 30 minutes.** The clean-clone CI run of the corners and layout work took 48 min
50 s on 8 cores (spec 2418 s). Per-run folder times showed where: the 14 whole-receiver runs
took 920 to 1250 s each under load, and four block benches took far longer than their figures
need, because their ``tran`` line set a step limit of 0.1 or 0.2 ns over microseconds of quiet
time: switch_drive 520 to 530 s, vbat_detector 470 s, and the 30 samples of vdet_offset about
73 s each (and as many again for the drawn detector's own configuration).

*Cause in the whole receiver.* Of 66 700 time points in charge_4u at tt (window pass of the
clean-clone run, extracted core), 40 800 fall while ``charge`` is high, and nearly all of those
after the first det_clk edge: about 310 points (10 to 30 ps steps) for every 50 ns clock cycle,
10.2 cycles a window at delay code 2. The build-up between events takes about 15 000 points.

*A longer start delay, tried and withdrawn.* Starting the detector about four cycles before
the coil current ends cuts those points, and the detector's energy with them. charge_4u,
schematic blocks except the drawn four extracted, one window pass, `signoff sim` by hand:

.. list-table::
   :header-rows: 1

   * - run
     - delay code
     - det_clk cycles an event
     - efficiency
     - wall time (5 to 6 runs at once)
   * - tt_27C_1v80
     - 2
     - 10.2
     - 57.9%
     - 917 s
   * - tt_27C_1v80
     - 4
     - 6.0
     - 62.8%
     - 685 s
   * - ss_0C_1v62
     - 4
     - 6.6
     - 66.2%
     - 711 s
   * - ff_70C_1v98
     - 4
     - 4.2
     - 54.0%
     - 613 s

At 2 uW with code 3, ff_70C_1v98 gave 3.0 cycles an event at 3.0 V (net 304.5 pJ) and 4.6 at
2.5 V (net 396.9 pJ), and charge_1u at tt with code 2 gave 4.0 cycles and 155.8 pJ net (93 pJ at
code 1). A clean-clone CI run with codes 4, 3 and 2 took 29 min 9 s.

These delays break the rule of the Operation section of the architecture, which keeps the start
delay below about 300 ns. After the field stops, an event can fire with the tank just above the
deep arm level V_arm. Its window lasts L V_arm / (Z V_BAT), with Z = sqrt(L / C) = 2268 ohm, which
is 186 ns at ff and 3.0 V (V_arm 176 mV). If the delay d (start delay plus about 25 ns of
decision and driver) is longer, the coil current reverses and leaves a swing of Z V_BAT d / L less
the trigger amplitude. Over N = 3 cycles the swing falls by exp(-pi N / Q) = 0.83, so the events
sustain themselves from the battery once 0.454 Z V_BAT d / L exceeds V_arm, that is above
d = 410 ns at ff and 3.0 V. Code 4 (452 ns there) is past it, and each such event would take about
40 pJ from the battery every 60 us, some 220 nA. Code 3 (352 ns) holds at the nominal corners but
not at the range crossing with high passives and fast transistors, where the start delay is 1.37
times longer. The idle deck stops the field one cycle into a build-up, where the tank is well above
V_arm, so it would not have shown this. The charge decks therefore keep code 2 at every power (245
ns at tt), and charge_1u moves from code 1 to code 2 (4 cycles an event, about 445 ns windows).

*Step limit in resonance.* The charge decks' step limit, which binds only while the tank
builds up, went from 50 to 100 ns. On the first two events of charge_4u at tt (one run by hand,
drawn blocks extracted, fixed field), received energy read 552.43, 552.64 and 553.13 pJ at 50,
100 and 200 ns, battery energy 374.59, 374.68 and 374.78 pJ, and the second switch into charging
came 1.9 ns later at 100 ns than at 50 ns. The run took 12% fewer time points at 100 ns. The
idle deck keeps its 200 ns.

*Device bypass, tried and withdrawn.* ngspice's ``bypass`` option cut a two-event run of the
receiver at tt from 103.5 to 80.1 s, but moved the first window's end by 36 ns and the received
and battery energy by 3 to 4%, so it is not used.

The block benches got step limits that read the same figures as before: switch_drive 0.5 ns
(close delay at ss 9.855 ns against 9.869 ns at 0.1 ns and 9.768 ns at 2 ns, 140 s against about
300 s), vbat_detector 0.5 ns (same figures at every corner), and vdet_offset with its drawn twin
0.5 ns and a ramp of +/-15 mV in place of +/-30 mV at the same slope, so the same 0.25 mV
resolution (30 samples: -7.77 to +9.83 mV, as before). ring_start now ends each delay case's
event a little after its own start delay, so the four rings no longer all run for the whole
microsecond (the figures moved by at most 2.3 ns, at code 1). A ring_osc run with chgtol at
1e-14, 1e-15 and 1e-16 took 87, 110 and 137 s: the ring's own edges, not the step control, set
its cost, and chgtol stays at 1e-16 for the reasons in S2.

Sequencer
---------

**Reset test.** The reset test drives the sequencer in Icarus into every state it can reach, each
count for N from 1 to 15, with and without ``fire``, with ``finish`` set, with switch 2 closed or
open, with a stale ``done`` and with ``timeout`` held (3150 cases, 1845 distinct states). It
asserts reset from each and counts outputs that are unknown or wrong, during reset and over the N
edges that follow. Reset is released with switch 2 still closed, so a ``finish`` left set would
stop the following count. An earlier version opened switch 2 first, which cleared ``finish`` and
hid a ``finish`` with no reset, so the release was changed. Removing one register's clear by hand
(not committed) gave 38437, 37807 and 1740 unknown or wrong outputs for ``fire``, ``count`` and
``finish``.

Registers that start at their declared values with no input change at time zero stay unknown in
Icarus, because the clear is written as an edge. The bench drives the power-up reset from its
initial block, as RTL simulation models a reset, and checks the outputs 1 ps later.

**Check against the model.** The self-checking bench compares ``charge`` and ``arm_deep`` after
every input change with ``model/rigtank_sequence.sv``, the model's two modes written as behaviour.
The planted off-by-one count gives 146 failures of 1001 checks.

**Flow.** ``zc`` and ``done`` get 100 ns clocks only so that their paths are timed. The clocks are
dropped before clock tree synthesis, which then finds no root, and read again for the timing
repair. The flow repairs at ss_100C_1v60 and ff_n40C_1v95 with a 0.1 ns hold margin and a 5%
derate, and OpenSTA then times each corner alone on the routed netlist with the OpenRCX
extraction, including the clear arcs through ``finish``. The setup target that the flow would
have taken from the constraint's 100 ns period was read as 100 ps, so it is set to 100000 ps.
Both corners use the one nominal extraction, as the platform has a single rules file, and the
fast Liberty is at 1.95 V, not 1.98 V. ``rst_n``, ``timeout`` and ``n_reso`` have no timing
relation to ``zc`` in the circuit, and the constraint gives them the same 5 to 30 ns window after
a ``zc`` edge as ``sw2_on``.

.. list-table::
   :header-rows: 1

   * - figure (``sequencer_flow``, one run by hand)
     - value
   * - cells after synthesis
     - 32, of which 6 flip-flops
   * - route violations
     - 0
   * - worst setup slack (ss, ``sw2_on`` to the recovery check of ``count``)
     - 45.80 ns
   * - worst hold slack (ff, ``finish`` to the removal check of ``count``)
     - 0.20 ns
   * - wall time on two cores
     - 2 min 28 s

Model
-----

**Parameters looked up with a string case.** A ``case`` on the parameter name compiled in Icarus
but stopped at run time with "%cmp/u operand width mismatch". Names are now compared with ``==``
against a list.

**Calibration hopping across the target.** With ``det_offset_mv`` at 1.56 mV, rescaling the EMF
by sqrt(target / P_IN) spent eight passes between 3.92 and 4.08 uW at 4 uW, typical, and never
came within 1%. P_IN steps when the deciding det_clk edge moves by a period, because the coil
current left at opening moves the next build-up. Once passes lie on both sides of the target, the
next EMF is the log-log secant between the closest of them, kept inside the bracket, and the same
case settles in three passes.

**N = 1 running two cycles.** The first sweep chose N = 1 at 2 uW, 0.001 points above N = 2. With
N = 1 the deep arm level applies to every trough, and the first trough after an event stays above
it, so each event ran two cycles like N = 2 (likewise N = 1 at 4 uW and N = 1 and 2 at 1 uW). The
model prints ``resonance_cycles_per_event``, and the sweep marks such a point ``not_n_cycles`` and
never chooses it.

**Model above the transistors at 4 uW, typical.** With typed-in block figures the model gave
65.3% against 62.8% (delay code 4). In the receiver's run the battery supplies 29.1 pJ an event
besides the switch 2 current with six det_clk cycles and 32.0 pJ with seven, that is 2.9 pJ a
cycle, as the ring and detector figures give, and 11.5 pJ an event that does not scale with the
clock, against 6.0 pJ of gate energy. The charge timer takes 1.38 pJ of it. The rest falls at the
switching edges, where ``sw2_on`` starts and stops the ring, detector and timer and the core's gate
wiring is charged. With 11.5 pJ the model gives 63.2%. The detector also decides some nanoseconds
after its clock edge, so the transistors open with about 6 uA less reverse coil current and need
a 2% lower field for the same P_IN.

**Sweep plot stopped by a dashed curve.** The first ``make sweep`` with parameter files for all
three corners ran every point and wrote its tables, then stopped drawing the plot with "magick:
unrecognized option -stroke-dasharray", because only the first corner's curves were solid. ImageMagick
takes the dash pattern as a drawing primitive, so ``tools/sweep.py`` now puts
``stroke-dasharray`` in front of each dashed line, and the sweep was run again.

**Stale model build.** After a merge, ``make model`` reported nothing to do until the old
``build/model/rigtank_model.vvp`` was deleted by hand, because that file was newer than the
sources that the checkout wrote. A clean clone builds it from source, as CI does.

**Step check.** Halving both of the model's steps (10 ns in build-up, 0.25 ns while switching and
charging) moved efficiency by at most 0.009 points at 4 uW (N = 3 and 12), 2 uW and 1 uW.

Model bench
-----------

The ``model`` bench runs three small decks at its corner (``bench/model/``: one charging event of
the core without the zero-crossing detector, the zero-crossing detector at codes 2, 4 and 8, and
its arm levels), writes the model's parameter file, runs the model and then the transistor
receiver at the same settings. The block runs take 87 to 107 s and the model 8 to 14 s.

**Idle currents read after the event.** The first charging-event deck read each supply's idle
current over 1 us, starting 1.2 us after switch 1 closed again. At typical the driver's V_BAT
supply then read 8.1 nA and the battery 5.8 nA, against 0.08 and 0.05 nA before the event. The
coil current left at opening rings in the tank, and V_C moving at about 25 mV/us drives switch
1's gate capacitance through the driver and its junctions from the battery. The deck now takes
idle currents from 50 to 190 ns, while the start current source still holds V_C.

**Edge counts that ended on a failed measure.** Counting det_clk edges with ``meas ... rise=N``
until none was found left an "Error: measure ... failed" line, which the bench treats as a failed
run. The deciding edge is now found with ``rise=last`` up to ``done``, and the window's edges are
counted on the sampled clock.

**Remainder of the clocked blocks.** The ring and detector energy of one window, less its cycles
times the steady energy a cycle, read 1.92 pJ with 14 cycles in the window and 0.83 pJ with 12
(typical, delay code 4). This remainder and the charge timer's 1.0 to 2.2 pJ an event have no term
of their own and are counted with the gate energy.

**Close delay in the core's wiring.** With the core's wire loads, the ring, detector and timer on
``sw2_on``, and switch 2 taken as on once both gates have fallen, the close delay is 10.04 ns at
ss (6.38 ns at tt, 4.54 ns at ff). The drawn driver's own bench gives 9.80 to 9.86 ns at ss, and
the close_delay row (10 ns) is read on switch_drive, so the row holds while the core misses it by
0.04 ns. It was mended later (closing delay shortened, in the power path notes).

**Step check.** At typical, delay code 4, halving every block deck's step limit moved the switch
timings, resistances and start delay by under 0.2%, the ring energy a cycle by 0.8% and the
zero-crossing delays by up to 9 ns (1.1%, code 2).

**Agreement.** One run by hand a corner, delay code 2 (``signoff sim signoff/rigtank.toml model``):

.. list-table::
   :header-rows: 1

   * - corner
     - model
     - transistors (extracted drawn blocks)
     - model less transistors
   * - tt_27C_1v80
     - 58.63%
     - 57.93%
     - +0.70 pp
   * - ss_0C_1v62
     - 63.90%
     - 62.86%
     - +1.03 pp
   * - ff_70C_1v98
     - 43.95%
     - 42.93%
     - +1.03 pp

Each side calibrates P_IN on its own (model 3.98 to 4.01 uW, transistors 4.01 to 4.05 uW), so part
of each difference comes from comparing at slightly different P_IN.

Detector offset cases
---------------------

The review left two cases that need a V_BAT detector 10 mV off. They were run once, outside CI, on
a copy of the tree whose core feeds the detector's ``lx`` input through a 10 mV source, so that the
detector decides with lx 10 mV below vbat, that is late, and leaves more reverse coil current at
every window's end. Delay code 2 is the longest that the datasheet allows.

**Idle.** ``signoff sim signoff/rigtank.toml idle`` at the three corners (2 uW settings, 70 C,
3.0 V, the field stopping one cycle into the third build-up) gave a battery drain of 0.81, 0.72
and 1.35 nA at tt, ss and ff and no event after the field stopped (0.80, 0.71 and 1.34 nA in the
clean-clone sign-off of 96aafaa with no offset).

**Return.** ``signoff sim signoff/rigtank.toml charge_4u`` at the three corners on the same copy
gave the lowest ``lx`` in the return at +66.1, +67.4 and +49.5 mV at tt, ss and ff (nominal runs
+42 mV or higher), so no junction on ``lx`` forward-biases. The late decision leaves -48.5,
-43.3 and -55.4 uA in the coil when switch 2 opens, beyond the +/-30 uA that the nominal rows
hold, and needed three calibration passes at every corner. Efficiency read 57.8, 62.0 and 41.7%
(57.9, 62.9 and 42.9% with no offset). The coil current with the offset is listed.

CI time, measured
-----------------

The clean-clone ``.ci/run`` of commit 96aafaa, with nothing else on the machine, took 29 min 50 s
on 8 cores (spec 1764 s). The run of commit 5188c4c, which changed documents, tools and tests but
no bench or circuit, took 31 min 8 s (spec 1829 s) while one charge run of 1 uW at N = 9 shared
the machine at the lowest priority. The last jobs to finish are the model bench's three transistor
receivers, which the sign-off starts after the charge benches, at 850 to 950 s, and which take
810 to 880 s each.

Rows at the settings table's N
------------------------------

The charge, idle and model benches now run at the N of the settings table (N = 4 at 4 uW, 5 at
2 uW and 9 at 1 uW), where they ran at N = 3, 3 and 4. Run by hand first (``signoff sim``, drawn
blocks extracted, seven runs at once), before the changes below: efficiency at 4 uW 55.8, 60.4 and
43.8% (tt, ss, ff), net energy at 2 uW and 2.5 V 768, 863 and 557 pJ, abs(V_C) at the switch at
2 uW 61, 64 and 53 mV, the coil current at opening -6 to -23 uA, no time-out and no ``done``
without a clock edge. Idle at ff with the 2 uW settings drew 1.33 nA with no event after the field
stopped, and the model bench at ff read +0.55 points.

**Calibration read P_IN high.** The first pass at 1 uW and N = 9 gave 1.0162 uW, 1.6% over its
target and past the 1.5% at which a pass stands, and a second pass gave 1.0138 uW, so charge_1u
took two passes (3376 s under load). The 4 and 2 uW runs had read 0.6 to 1.45% high. The field's
level control started at about the first switch, where its integral is zero. The integral swings
within every build-up, because the field takes more power as the tank grows, and at every later
switch it stood at the top of that swing, 24.8 pJ above its start at 1 uW. The control was then
started with the field, so that the first switch also met the swing near its top. By hand this read
-0.2% at 1 uW and -0.9% and -0.45% at 2 and 4 uW (tt, tt, ff), and in the clean-clone run of
855779f -0.19 to -0.83% at every corner, one pass each. It was replaced once the supply monitor read
``rst_n`` (below).

CI time at the table's N
------------------------

At the table's N the whole-receiver runs took 880 to 1130 s of CPU each under load, against about
850 s at N = 3. A clean-clone ``.ci/run`` of 855779f (rows at the table's N, the KLU solver set for
every bench) was stopped after 37 min with its verdict unprinted. Its charge, idle and model runs
had all passed their rows (efficiency at 4 uW 55.9, 60.8 and 42.8%, model less transistors +0.06,
+0.37 and +1.48 points), but the zero-crossing bench was still running after 17 CPU-minutes at tt
and ss: with KLU, one 160 us arm-level ramp of that bench that Sparse 1.3 runs in 3.9 s did not end
in two minutes. KLU is now set in the receiver deck alone, where it read the same energies as
Sparse 1.3 within 0.004% over three events at ff and took 16% less time.

The same run showed the order in which the sign-off starts its benches: that of the locked rows
that name them (charge_2u and charge_4u first, then idle, vdet_offset, powerup, ring_start, the
model bench and the sequencer, and charge_1u last), not the order of the configuration. A small
configuration of three benches confirmed it with two workers. The first eight charge runs ended after
about 13.5 minutes, and charge_1u started at 19 minutes and the model bench's receivers at 17
minutes, so these two set the end.

**Step control's charge tolerance and the calibration.** chgtol at 1e-15 in the receiver deck, in
place of 1e-16, took 11 504 time points against 16 228 over three events at 4 uW and ff, read
received energy 1032.05 against 1031.70 pJ and battery energy 545.32 against 545.17 pJ, and moved
the switch times by under 1 ns, so the receiver deck uses it. In the clean-clone run of 4412d07
the ss charge runs then read P_IN 1.9 to 2.0% high and went to a third calibration pass, and that
run was stopped. A run of 9100543 (the same, back at 1e-16) read the same +1.9 and +2.0% at ss and
was stopped too, so the cause is not the tolerance. Both runs have the supply monitor reading
``rst_n``, which holds switch 1 open until ``vdd_ok`` rises after the reset, so the first build-up
starts later, most at ss, and the control started with the field meets the first switch at
another phase of its swing. The run of 855779f, before that change, had read -0.4 and -0.5% at ss.

The level control now starts at about the first switch, offset by the swing that a build-up from
rest gives at the switch: k P N T with k = 1/2 - (1/2 - (1/x - (1 - e^-x) / x^2)) / s, x = N T /
tau and s the first guess's share (k = 0.143 at N = 9, against the 24.8 pJ read). Every first
pass then lands within 0.5% (run of 9271cd5, 33 min 26 s, SIGNOFF OPEN with only
detector_early_done failing, every drawn block's configuration SIGNOFF PASS). The offset is applied
from the start, so the first event, whose charge lands in the window while its build-up does not,
is built at about 6% less field. Efficiency in that run reads 1.7 to 2.2 points below the runs with
the earlier control at the same P_IN (54.16 against 55.83% at 4 uW and tt, 41.34 against 43.53% at
ff, 14.27 against 16.30% at 1 uW), while the loss inside the core stays within 0.6%. Brought in
over the first controlled event instead, the offset gave 42.87% at 2 uW and ss (42.03% applied from
the start, 45.69% in the run of 855779f), so only part of the gap is the first event. That variant
was run by hand at one point and not through CI, and the gap is listed in ``signoff/pending``. The
figures are low, not high, and every row holds with them.

A resonance step limit of 200 and 400 ns was also tried on the three events: 6 and 9% fewer points,
the received energy 0.07 and 0.12% higher and the switch times 7 and 35 ns later, so the limit stays
at 100 ns. ``trtol`` at 14 in place of 7 gave the same time points, and ring_start with a 5 ns step
limit in place of 1 ns took 199 s alone at tt and moved the code 7 delay by 3 ns, so neither was
taken. The drawn blocks' own configurations now run beside the sign-off at nice 10.

CI time, as it stands
---------------------

The clean-clone ``.ci/run`` of 555616e took 33 min 59 s on 8 cores and 249 CPU-minutes (the run
of fda09ff, before this work, took 34 min 21 s and 242 CPU-minutes with other work on the
machine). The work is about 8 cores' worth for the whole run, so the order of the benches can
save only the tail. Its largest parts, from the run folders of the fda09ff run: the sixteen
whole-receiver runs, about 160 CPU-minutes (charge_2u six runs, because tt at 2.5 V is run both for
the corner and for the row at V_BAT 2.5 V, charge_4u three, the model bench's three receivers,
idle three and charge_1u), then ring_start, ring_osc and vbat_detector at about 15 CPU-minutes
each, powerup and stall at 11, and the drawn blocks' own configurations at about 25. Inside a
receiver run, the det_clk cycles of each charging window take about 60% of the time points (about
310 points a 50 ns cycle, 10 to 12 cycles an event at delay code 2).

Changes in this work: the block runs of the model bench read one zero-crossing code (6 s in place
of 22 s), the rows at 1 uW moved to N = 7 (from 9), the longest block benches lead the project's
rows so that they start before the end of the run, and ``chgtol`` at 1e-15 in the block benches
was measured and not taken (above). None of this brought the run under 30 minutes.

The clean-clone ``.ci/run`` of 267c0b1 (the fifth tracker table, the tracker's logic with its
bench, reset test and the flow on the control block, the receiver unchanged), run with an empty
HOME and nothing else on the machine, took 29 min 0 s on 8 cores, exit 0. Its run folders add up
to about 214 minutes of single-core work for the receiver's configuration (the whole-receiver
runs 136, ring_start 13, vbat_detector 13, ring_osc 11, powerup 9, the flow 8 on two cores) and 43
for the drawn blocks' own (vdet_offset_drawn 27, switch_driver_timing 15), with the folders of
runs that shared the cores counted at their wall time. The same run of 310db92, whose circuits and
benches are the same, took 33 min 48 s, and its run folders add up to 257 minutes for the receiver's
configuration: the machine's speed alone moved the same work by a fifth.

The receiver decks then went from a charge tolerance of 1e-15 to 3e-15. On three events of
charge_4u at tt (runs by hand) it took 21% fewer time points and 12% less time, with the windows
within 0.5 ns and the battery energy within 0.05%. The clean-clone run of 1ba999c, which also
runs the unit tests beside the sign-off, took 25 min 54 s, exit 0, and against the run of 310db92
every receiver figure moved by at most 0.04% in energy and efficiency (abs(V_C) at the switch by at
most 0.11 mV, the coil current at opening by at most 0.3 uA, the model row by at most 0.014 point),
and every other figure not at all. Its run folders add up to about 236 single-core minutes with
the drawn blocks' configurations, so the run now holds 30 minutes on 8 cores with about four
minutes to spare, and the work, about 200 to 240 core-minutes, is still over the 150 aimed at: a
machine with 2 cores would need close to two hours. The time-step tolerance (above) was the third lever tried on the receiver's
points and is not usable. What is left is a start delay that leaves fewer det_clk cycles an event
(the rule T1 of the design review), which waits on the peak detector.

Efficiency as the charge benches read it
----------------------------------------

The charge benches read efficiency 1.7 to 2.2 points below runs made with an earlier level
control at the same P_IN, and the first event, built up under a field lowered by the control's
offset, was suspected. Two changes were run by hand at 4 uW and tt (``signoff sim``, drawn blocks
extracted, rows' settings, one window pass each):

.. list-table::
   :header-rows: 1

   * - window and field control
     - efficiency
     - P_IN error
   * - switch to switch, control offset from the start (clean-clone sign-off of fda09ff)
     - 54.16%
     - -0.2%
   * - each event's charging counted with its own build-up, same control
     - 54.41%
     - -0.20%
   * - the same window, control sampled at each switch and held through the build-up
     - 54.56%
     - -0.38%

So the first event accounted for 0.25 points, and a field held constant through each build-up, as
a coupled field is, moved the figure by 0.15 points more. The figures are the circuit's within
about 0.4 points, and the earlier control's higher figures are not. That control followed the
energy received from the field's start, so its level swung within every build-up. The windows now
run from the end of the first charging to the end of the eleventh, and the field's level is held
through each build-up. At ff the held control read 41.46% at 4 uW (41.34% before) and 26.22% at
2 uW and 2.5 V.

With the level held, the control is an integrator stepped once an event, and P_IN over the window
misses by the energy the integrator must hold to correct the first guess, spread over the window.
At a loop gain of 0.7 an event the misses were -0.38% (4 uW, tt), -0.87% (4 uW, ff), -1.04% and
-1.34% (2 uW, ff, at 2.5 and 3.0 V). Started with the field at a loop gain of 1.0 it read -1.27%
at 4 uW and tt, because the first event, longer than the others from reset, drives the integrator.
Started at the first switch at a loop gain of 1.0, it read -0.20% at 4 uW and tt and -0.90% and
-0.65% at 2 uW and ff (54.59%, and 26.27% at 2.5 V), and the benches use that.

*Step check of the held-field deck.* The window pass of charge_4u at tt from the clean-clone
sign-off of 9b36778 (extracted drawn blocks, 100 ns step limit in resonance) was rerun by hand
with only the step limit changed to 20 ns (82 713 time points against 46 929, 987 s on one core).
Efficiency read 53.456% against 53.448%, battery energy 1984.95 against 1985.26 pJ, abs(V_C) at
the switch 71.86 against 71.71 mV, the coil current left at switch 2's opening -18.50 to -7.70 uA
against -18.51 to -7.68 uA, and the energy balance 966.2 against 966.9 pJ, with the same ten
windows ended by ``done`` and 12 det_clk cycles an event. The deck's figures do not move with the
step.

Time-step tolerance of the whole receiver
-----------------------------------------

With the sequencer's code models in the deck, ngspice sets its truncation-error tolerance
``trtol`` to 1 in place of the usual 7 (its log prints "Reducing trtol to 1 for xspice 'A'
devices"), which ``set xtrtol`` overrides. That tolerance, not the step limit, sets most of the
points in the det_clk cycles. On three events of charge_4u at tt (runs by hand from the window
deck of the 9b36778 sign-off) ``xtrtol`` at 2, 4 and 7 took 156, 121 and 90 s against 191 s, and
at 7 the zero-crossing output dropped and rose again within 42 ns as V_C passed the arm level,
so the sequencer counted an extra edge and the first event came a cycle early.

At 4, every whole-receiver run of the sign-off but the model bench was repeated (``signoff sim``,
13 runs, extracted drawn blocks) and compared with the runs of the 9b36778 sign-off. Efficiency
stayed within 0.3 point and the idle drain within 0.5%, but three runs (charge_4u at tt, charge_2u
at ss and tt at 2.5 V) counted such an extra edge in one to three events, which then ran N - 1
cycles, and abs(V_C) at the switch scattered from event to event (19 to 64 mV in one run at 2 uW
and ss, where trtol 1 reads 56 to 62 mV), because the zero-crossing comparator's slow decision
moved by up to 250 ns. The receiver keeps ngspice's tolerance of 1.

*The extra edge.* The zero-crossing detector's latch is set by the zero comparator while V_C is
above zero and cleared by the arm comparator while V_C is below the arm level, and both are slow
(about 10 nA). Set dominates, because at the rising crossing the arm comparator releases only
about a microsecond later. At the arm crossing the order depends on the amplitude. In a schematic block
run by hand at tt (zero-crossing code 8, shallow arm level, a 50 kHz sine growing from 0.15 to 0.65 V,
trtol 1 and 7 alike) the clear came 253 ns after set_n had released at 0.28 V, but at 0.58 V it
came 770 ns after V_C fell through zero, 21 ns before set_n released. From there on the latch falls
on the slow release of set_n, which a disturbance of a few mV can turn back, and in the receiver
at the looser tolerance it did so. A latch in which the clear dominates was tried in the same block
run: it delayed every rising edge of ``zc`` by about 1.1 us (1355 to 1469 ns against 258 to 560
ns), because the arm comparator still holds the clear at the rising crossing. A set and a clear
taken from the comparators' edges rather than their levels would remove the race. It is not built,
and the case stands in ``signoff/pending``.

Charge tolerance of the block benches
-------------------------------------

``chgtol`` at 1e-15 in place of the configuration's 1e-16, set in the deck, took ring_osc from 246
to 220 s of CPU, ring_start from 300 to 274 s and vbat_detector from 282 to 244 s at tt (runs by
hand, four to six at once). The 8 to 13% saved did not justify checking each bench's figures
again, so the block benches keep 1e-16.

Settings search
---------------

**Ring codes below 8.** The first search over the codes chose ring code 6 at 2 and 4 uW and code 4
at 1 uW, where the model's ten events kept the coil current at switch 2's opening within +/-30 uA.
The transistors at 4 uW and ff (N = 4, zero-crossing code 8, ring code 6, ``signoff sim``, drawn
blocks extracted) read -28.6 uA, and at 2 uW and ss -24.4 uA. A window ends at the first clock
edge after the coil current crosses zero, plus the decision and the opening of switch 2, so the
current left reaches V_BAT / L (T_clk + t_decision + t_open) in the worst clock phase: 35.6 uA at ff
and 3.0 V with code 6 (59.6 ns a period), 30.5 uA with code 8 and 27.1 uA with code 10 (model
parameters of each corner). Ten events sample only some phases, so the search now takes ring
codes 8 to 12, where that bound stays about 30 uA, and still refuses a setting whose events leave
more than 30 uA.

**abs(V_C) at 2 uW.** The zero-crossing code 6 read 74.7 mV at 2 uW and ss, 5 mV inside the
specification's 80 mV at nominal matching, while the comparator's offset reaches 11.7 mV at 3
sigma (zcd_offset). The search holds abs(V_C) at the switch to 65 mV at 2 uW, 80 mV less the
comparator's offset budget of the Budgets section, and to 80 mV at the other powers.

**Ties.** Near the best N the worst corner's curve is flat: at 2 uW N = 5 and N = 6 with codes 8
and 8 differ by 0.01 point at ff, while N = 5 is 1.3 points better at tt and 2.2 at ss. Settings
within 0.1 point at the worst corner are ranked by the typical corner.

Automatic settings
------------------

The tracker's rule and table were settled on the model with the block parameters of
``model/params`` (``make sweep``, ``make tracker``; model figures, no transistor run). The check
holds, at every corner with the levels at -10%, 0 and +10%: settling within 16 events from reset
and after a step from 1 to 4 uW and back, no time-out, no reversal of N at a fixed field, and
efficiency after settling within 2 points of the settings table's own setting in the same field.
Six tables were built and none met every row (worst over the level cases):

.. list-table::
   :header-rows: 1

   * - table
     - settling from reset, step up, step down
     - time-outs, reversals
     - efficiency against the table
   * - levels 0.15 V x 2^(k/2), one code set an N, rows keyed on the settings table's powers
     - 3, 3, 15 events
     - 0, 0
     - -7.7 (ss) to -17.5 (ff) points at 1 uW
   * - levels 0.25 V x 2^(k/4), codes by N and reading, each field's setting chosen afresh by the worst corner
     - not settled in 30, 9 to 12, not settled in 30
     - 2 (ss) and 3 (tt) after the step up, 0
     - -7.6 to -9.1 points
   * - as the second, each field aimed at the nearest settings-table row
     - 6 (ff), not settled in 30 (ss, tt), 3 to 6, 9
     - 0, 1 (ff) to 6 (ss)
     - -12.5 to -14.8 points
   * - as the third, with the row's own codes where the row's N holds
     - 6 (ff), not settled in 30 (ss, tt), 3, 9
     - 0, 1 (ff) to 5 (tt)
     - -3.5 (ff), -1.3 (ss), -2.4 (tt) points
   * - as the fourth, with hold bands from rise and fall fields and each other entry's codes searched at its field
     - 9, 6, 12 events
     - 0, 0
     - -3.5 (ff), -2.1 (ss), -2.4 (tt) points
   * - as the fifth, with block parameters at zero-crossing codes 5, 7, 9 and 10 as well
     - 9, 6, 12 events
     - 0, 0
     - -3.5 (ff), -1.2 (ss), -2.4 (tt) points

*First table.* At 1 uW the band of two readings, a factor 4 in P_IN, covered N = 8, which held with
zero-crossing code 8, while the table's own 1 uW setting was N = 9 with code 4. One code set an N
could not serve both 1 and 1.4 uW. This is the fault A1 of the design review.

*Second table.* Ranked by the worst corner, the best setting at each field is the one ff favours,
where the sequencer's leakage (72.5 nW, Liberty estimate) rewards long build-ups: N = 15 at the 1
uW field, 0.3 / 19.6 / 14.5% (ff, ss, tt) against the settings table's N = 10 at -2.9 / 24.9 /
17.6%. Rising by one a three-event search, N needed 24 to 30 events to climb there, and with N = 15
held at 1 uW a step to 4 uW rang the tank to 1.55 V, whose first windows outlasted the charge timer.
Falls stopped short, because the highest reading, 0.841 V, lies inside the bands of N = 4 to 6.

*Third table.* Each field takes the settings table's row whose own field is nearest, so N stays
within the table's span (N = 3 to 9), and the steps settle in 3 to 9 events with no time-out. At 1
uW the tracker settles on the table's N = 7, but with the codes that the field runs rank best at
N = 7 by the worst corner, not the row's own, and reads 4.5% against 18.1% at tt (15.5 against 28.0%
at ss, -22.0 against -7.3% at ff). From reset at 2.8 uW with the levels at 0, N moves back and
forth between 4 and 5 at ss (6 reversals) and tt (5), because the two fields that the readings at
N = 4 and N = 5 imply there map to each other's rows.

*Fourth table.* Where the settings-table row that a reading aims at has the tracker's present N,
the entry takes that row's own codes, so at the table's powers the tracker settles on exactly the
table's setting. The shortfall left is between the rows: -3.5 points at 2.8 uW and ff with the levels
at -10% (N = 4 where the table has N = 4 with other codes at its own field), -3.1 at 1.4 uW and ff
at +10%, and -2.4 at 2.8 uW and tt at -10%. From reset at 2.8 uW with the levels at their nominal
values N still moves between 4 and 5, because the fields that the readings at N = 4 and N = 5
imply there map to each other's rows.

*Fifth table.* At a given field V_N grows by about one level from N to N + 1, so two-reading bands
centred on each N's own trough left the fall of N and the rise of N + 1 at nearly the same field:
at N = 4 and 5 the rise field lay 4% below the fall field, and at 2.8 uW, whose field sits there,
N moved back and forth. The bands now come from a fall and a rise field for each pair of
neighbours, each a level's field at its N, with the rise at least 1.12 times the fall. The
strongest field where the settings table runs N + 1 stays at N + 1 with the levels 10% high or low
and moved 3% on their own, because at a fixed field an event of one cycle fewer costs far more
than one of one cycle more (at the 1.4 uW field and ff, N = 5 reads -7.4% where N = 6 reads 1.6%
and N = 7 13.2%). The own field of an N that the settings table does not use is log-linear in N
between its neighbours, where the fourth table had put N = 8's at 43.9 mV, above N = 5's. Codes
that no row gives were taken from the nearest field that had searched that N, which gave N = 8
code 11 at every reading. Each such entry is now searched at its own field over every
zero-crossing code (2328 fixed-field runs). With the bands alone, the tracker settled at N = 8 at 1
uW with code 11 and read 7 points below the table.

The check's settling, time-out, reversal and window rows are met at every corner with the fifth
table (9 events from reset, 6 after the step up and 12 after the step down), and the generator's
own check finds no reversal in its 234 runs. Efficiency after settling still misses by up to 3.5
points, at 2.8 uW. The settings table runs N = 4 at both 2.8 and 4 uW, with zero-crossing codes 6
and 8. The two fields are 1.18 times apart, one level step, and with the levels 10% low the 2.8 uW
trough gives the reading that the 4 uW trough gives at nominal levels, so the tracker takes code
8 there, which costs 2.3 to 3.5 points at ff and 2.4 at tt. Code 6 serves 2.8 uW but leaves abs(V_C)
at the switch at 88 to 92 mV at 4 uW (ss, tt), over the 80 mV the search holds, and no code between
6 and 8 has block parameters. At 1.4 uW and ss the field holds at N = 7 where the table has N = 6,
-2.1 points.

In the generator's check, reset at the 0.7 uW field climbs one N a search from the default N = 5
to N = 10 to 12 and takes 15 to 30 events, and between the table's fields (20.5, 33.8, 54.3 and
68.6 mV) and at the 5.6 uW field the settings-table row a field is aimed at exceeds one of the
search's limits at one corner (abs(V_C) up to 90 mV at 68.6 mV and ss), so ``make sweep`` exits
non-zero on its records. Before, every field had reported that no setting met every limit, because
the row's setting had not been run at most fields and a corner without a run counted as a miss.
The sweep now runs each row's setting at every field (``row_settings_at_fields``), so what it
reports is measured.

*Sixth table.* The codes between 6 and 8 had no block parameters, so ``make params`` (on
5066180) added zero-crossing codes 5, 7, 9 and 10 at every corner, and the search and the entries
ran over twelve codes. The settings table kept its rows, but for 0.7 uW, now N = 8 with code 3.
Code 7 would serve 2.8 uW within 0.4 point of code 6, but at 4 uW it leaves abs(V_C) at the switch
at 84 and 81 mV (ss, tt, model), over the search's 80 mV, so the entry that both fields read keeps
code 8. The entries searched at their own fields moved the worst case at ss from -2.1 to -1.2
points, and the 2.8 uW case at ff and tt is unchanged (-3.5 and -2.4 points). A reading one level
step wide cannot tell 2.8 from 4 uW with the levels 10% off, and no code meets the search's limits
at 4 uW and stays within 2 points at 2.8 uW, so the row is out of reach with the present levels
and codes.

The efficiency row stays in ``signoff/pending`` with these records. The table committed with them
is the sixth (``make sweep`` and ``make tracker`` on commit 2d8ef3d).

Peak detector
-------------

No design has yet met the peak detector's budgets together. Its levels must hold within 10% at
every corner with iref as the only reference, it may take 15 nA from vdd while enabled, and it
must decide within about 15 us of ``enable``. The attempts kept a diode of their own on iref, whose
10 nA counted against the 15 nA. In the core the reference is one node shared by the blocks'
mirrors, so a detector that only mirrors it would leave the whole budget to its comparator and
levels, which the attempts did not try. Two designs were simulated and a third was costed by hand. The figures below
come from hand runs of schematic decks outside the sign-off configuration (ngspice with the kit's
corner files, tt at 27 C, ss at 0 C with high res and cap, ff at 70 C with low res and cap), and
no cell, bench or row was committed.

**Level string in the source of the vc device.** The arm comparator's technique trips where half
the tail current times the string's resistance equals -vc. With 5 nA left beside iref, the string
carries 2.5 nA at the trip, and the top level (0.841 V) needs about 340 Mohm of xhigh_po. A string
of 202 Mohm in twelve pieces, fed by a 5 nA step at tt, reached 50% of its final drop after 35 us,
90% after 131 us and 99% after 190 us. The settling time grows as the square of the resistance, so
a string that settles within the event needs about 40 nA at the top level. With a fixed reference
current the levels also follow the poly, whose drop at 5 nA read +15.0% at ss and -15.0% at ff. The
5 V pfet on vc also runs out of headroom. At 1 nA (W 1 um, L 20 um) its V_SG is 0.89, 0.98 and
0.78 V at tt, ss and ff, which puts its source at -0.06 V at ff for a trip at -0.84 V.

**Followers and a static string.** The second design shifted vc and vss up by matched stacks of
four 5 V pfets (W 0.42 um, L 20 um each, V_SG 1.06, 1.14 and 0.96 V at 2 nA), hung a string of
constant current below the replica's source and compared the shifted vc with the tap that
``pk_code`` selects. The string current was the sum of a copy of iref and a delta-V_GS current
through a resistor of the same poly, weighted so that the poly's corner and the temperature offset
each other at the specification's corners. One weighting gave the level 4 drop as 291.6, 287.7 and
299.9 mV at tt, ss and ff (-1.3% and +2.8%). Its operating point took 56 nA from vdd at tt with
about 10 nA in the string. The string, opened at both ends while disabled so that it kept its
charge between events, still needed tens of microseconds at the first enable. With about 19 nA in
the string, its top stood at 0.74 V 12 us after that enable and at 1.10 V 77 us after it, still
rising. Narrow mirror legs were a trap on the way. A 0.42 um pfet at L 4 um carried 13.3 nA beside
a 2 um master at 10.6 nA, so every leg of the second design is 2 um wide and scaled in length.

**Capacitive levels.** A capacitor divider follows its ends at once, but about 0.1 pC a level must
come through branches of a few nA, which takes tens of microseconds, and a level below vss on the
comparator's reference gate needs a switch that neither forward-biases nor turns on at -0.84 V.
This design was not built.

A level set by a current needs a resistor of V_L / I, and at a few nA that resistor is too slow for
the event. A static string that settles within about 10 us has about 46 Mohm and 18 nA at the top
level. A block of about 60 nA while enabled would cost about 12 nW at 1 uW and N = 9 (enabled one
cycle in nine), 1.2% of P_IN, within the tracker's 3% at typical.

The budget stays at 15 nA, and the block, its bench and its rows stand in ``signoff/pending`` as
not built.

Tracker logic
-------------

The tracker's logic, ``rtl/rigtank_tracker.sv``, is checked in Icarus against the model's tracker,
``model/rigtank_track.sv``, with the same inputs. The bench compares all seven outputs after every
input change through directed cases (a search from reset to each reading, the table's largest fall
of N, a rise by one and a hold at both band edges from every N, a time-out at every N, pins at 0 and
15, ``auto`` raised between events and inside a window, reset inside a window, the pins passed
through with ``auto`` low) and 6000 random steps from a fixed seed. ``make -s tracker_bench`` made
147756 checks with no failure (``signoff sim`` on commit afefddf, 2.0 s). The planted fault
``tests/faults/tracker_rise_by_two.patch`` gives 4634 failures. The table's largest fall is 7 steps,
from N = 15 at reading 7.

The reset test, ``make -s tracker_reset``, reaches 2707 distinct register states (3240 cases: each
N from the pins, with or without a whole search before, zero to two answers of the next, and eight
kinds of inputs held through reset, among them a window under way, a time-out marked and ``auto``
low or raised again). From each it asserts reset, checks every output against the defaults, and
checks the outputs again through a whole search after release. It found no unknown or wrong output
in 181489 checks (same run, 5.5 s). Removing the reset of the search level, or of the decision's
mark, by hand (not committed) gave 24832 and 21066 unknown or wrong outputs.

**An answer from before ``auto`` rose.** Against the model's tracker as it stood, the bench gives
4636 failures of 147756 checks with the present logic, from the case where ``auto`` rises inside a
window. The model took the answer left from an earlier window, before ``auto`` fell, as the first
bit of the new search, and in the same way after a reset released before switch 2 opened, so a bit
of an older search was used, against the rule. The logic could match it only by keeping that answer
through reset, unknown after power-up. The model and the logic now take an answer only once one has
been taken since ``auto`` rose or reset ended (``answered``). The model's own runs never meet the
case. ``tracker_check`` at tt gave the same event and segment records before and after the change
(``signoff sim``, run by hand).

**Search level with ``auto`` low.** The first logic marked a fresh N with one register, set while
``auto`` was low and cleared at the next decision. After ``auto`` rose and fell again with no event
between, ``pk_code`` showed the older search's level where the model, having restarted, showed 4
(1044 failures). A mark clocked by ``auto`` rising and a copy of it taken at each decision now
differ from ``auto`` rising until the next decision.

**Event clocks at the frame's start.** With ``sw2_on``, ``timeout`` and ``auto`` clocked at 0 ns
like ``zc`` and ``done``, OpenSTA on the synthesised netlist found removal misses between edges
that never coincide: ``sw2_on`` rising against ``done`` at the clear of ``finish`` (-0.08 ns, ff),
``auto`` rising against ``charge`` at the answer's clear, and ``sw2_on`` against ``timeout`` at the
time-out mark's clear (-0.29 ns, ss). The tracker's clocks now keep the chip's order within the
100 ns frame: switch 2 closes at 20 ns and opens at 70, a time-out rises at 50, and ``auto`` rises
at 40. With ``auto`` falling at 90, the paths from it to the outputs missed by 12.5 ns at ss, so it
falls at 60. OpenSTA refuses an input delay on ``sw2_on`` against its own clock (STA-441), and it
times the race between the time-out mark's clear and its sampling on the same falling edge as a
clock used as data: 1.32 ns (ss) and 0.39 ns (ff) of hold slack after routing.

**Flow.** The flow takes the sequencer and the tracker as one block, ``rigtank_control``, on a
100 by 100 um die, because the 438 cells after synthesis (3181 um2) would not fit the sequencer's 50
by 50 um core. ``charge``, the sequencer's register output, is a clock generated from ``zc``.

.. list-table::
   :header-rows: 1

   * - figure (``sequencer_flow``, ``signoff sim`` on commit afefddf)
     - value
   * - cells after synthesis
     - 438, of which 25 flip-flops
   * - cells after timing repair, with the 102 tap cells, and utilisation
     - 456 and 102, 3623 um2, 46%
   * - route violations
     - 0
   * - worst setup slack (ss, ``seen_mark`` to ``zcd_code[3]``)
     - 3.12 ns
   * - worst setup slack (ff)
     - 7.64 ns
   * - worst hold slack (ss, ``finish`` to the removal check of ``count``)
     - 0.52 ns
   * - worst hold slack (ff, the same path)
     - 0.23 ns
   * - wall time on two cores
     - 7 min 4 s

**Leakage over its budget.** The look-up is always powered, so the tracker leaks about 426 nW at ff
and 70 C (Liberty estimate of the block less the sequencer's 72.5 nW), 43% of P_IN at 1 uW against
6% for the tracker's peak detector and logic together. Powering the look-up only at its decisions
is not built, and the tracker's energy is not yet in the model's budget.
