Architecture
============

rigtank is a resonant current-mode receiver. The receiver coil (7.2 mH, 44.4 ohm) and the 1.4 nF
tank capacitor resonate at 50 kHz with no load. Switch 1 joins the coil's switched end ``lx`` to the
capacitor's top plate ``vc``. At the N-th counted rising zero crossing of ``vc`` nearly all of the
tank's energy is in the coil current, so switch 1 opens, switch 2 joins ``lx`` to the battery, and the
coil current flows into the battery until the V_BAT detector sees it reach zero. The tank then
resonates again from rest. There is no rectifier and no regulator. The technique follows Choi et
al., "A Resonant Current-Mode Wireless Power Receiver and Battery Charger With -32 dBm Sensitivity
for Implantable Systems", IEEE Journal of Solid-State Circuits, December 2016, Section II.

Blocks
------

Every device on ``lx`` or ``vc`` is a g5v0d10v5 device. In operation V_C swings up to about
+/-1 V, and over that swing no junction forward-biases, no off switch conducts and every
gate-to-channel voltage stays at or below 5 V. While vdd is absent or the sequencer is held in
reset, switch 1 is held open by ``vdd_ok``, so the coil sees only the few pF on ``lx`` and the
field cannot ring the tank up. Closed, it would let the tank ring to about +/-2.0 V at 4 uW (2.2 V
at ff and 0 C), where switch 1's NMOS gate would see V_BAT + 2.2 V. The supply monitor reads
``rst_n``, which is low whenever vdd is, so ``vdd_ok`` covers both cases.

After a vdd loss inside a charging window both switches stay open. The coil current left then
flows through switch 2's drain junction toward the battery, or from ``vc`` through switch 1's drain
junction, and these junctions are the emitters of the wells' vertical bipolar devices, so most of
that current goes to the substrate (about 94% through switch 2's PNP). This happens once a vdd loss,
and the drawn switches are ringed by their well and substrate taps.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - supplies
   * - ``switch1``
     - NMOS in deep n-well (p-well on ``vc``, deep n-well on ``vbat``, gate driven 0 to V_BAT) in parallel with a PMOS (n-well on ``vbat``), R_SW1 about 20 ohm near V_C = 0, at most 60 ohm for abs(V_C) up to 0.3 V and at most 500 ohm out to +/-1 V. The well junction's capacitance (150 fF from ``vc`` to ``vbat``) stands in the core, because the kit's diode model for it does not conserve energy in ngspice
     - gates only
   * - ``switch2``
     - two series PMOS from ``lx`` to ``vbat``, R_SW2 300 to 400 ohm
     - gates only
   * - ``level_shifter``
     - 1.8 V to V_BAT, cross-coupled, at most 10 ns
     - vdd, vbat
   * - ``switch_driver``
     - break-before-make drive from ``charge``, every switch gate at V_BAT level. Switch 2 is forced off by ``timeout``, by ``vdd_ok`` low, or by a collapsing vdd, and switch 1 is held open while ``vdd_ok`` is low. ``sw2_on`` at V_BAT level and ``sw2_on_lv`` at 1.8 V
     - vdd, vbat
   * - ``supply_monitor``
     - ``vdd_ok`` at V_BAT level, low while ``rst_n`` (low whenever vdd is) is below about 1.2 V; powers up low; at most 1 nA
     - vbat
   * - ``zero_cross``
     - PMOS-input one-stage comparator on ``vc`` against vss, tail ``zcd_code`` x 10 nA from a binary-weighted mirror, an arm comparator with a selectable level, a set-dominant latch and a current-limited output buffer
     - vdd
   * - ``vbat_detector``
     - double-tail dynamic comparator of ``lx`` against ``vbat`` with an SR latch held reset while ``sw2_on`` is low, level-down output ``done``. Weak reset devices against strong latch pmos fire the latch while the preamplifier's outputs are still above its tail and hold their gain, at every V_BAT up to 3.0 V
     - vbat, vdd
   * - ``ring_osc``
     - ring of three pull-down-starved stages, each followed by a restoring inverter so that every stage and ``det_clk`` swing rail to rail, about 20 MHz at ``osc_code`` 8. Its bias is 20 nA mirrored from the 10 nA reference and stays settled between events, so the first period equals the steady one. It starts ``det_delay`` x about 105 ns after ``sw2_on`` and stops when ``sw2_on`` falls
     - vbat (vdd for the bias and the start delay)
   * - ``charge_timer``
     - one-shot started by ``sw2_on``: ``timeout`` 1.5 to 2.3 us later, independent of vdd and of the ring
     - vbat (vdd for ``timeout_lv``)

``spice/rigtank_core.spice`` wires the leaf cells together and carries estimated wire loads until
the core is drawn. The decks include it. Four codes are pins of the core, set for each received
power from the datasheet's table.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - ``n_reso[3:0]``
     - N, resonance cycles an event (sequencer input)
   * - ``zcd_code[3:0]``
     - zero-crossing comparator tail, code x 10 nA
   * - ``osc_code[3:0]``
     - ring frequency, about 20 MHz at code 8
   * - ``delay_code[2:0]``
     - detector start delay (``det_delay``), code x about 105 ns after ``sw2_on``

The sequencer, ``rtl/rigtank_sequencer.sv``, is co-simulated in ngspice through d_cosim with Icarus.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``rst_n``
     - in
     - clears the count and returns to resonance; while low, the supply monitor also holds both switches open
   * - ``zc``
     - in
     - rising edge counts one resonance cycle, ignored in charging
   * - ``done``
     - in
     - a rising edge while ``sw2_on`` is high ends charging
   * - ``timeout``
     - in
     - high ends charging
   * - ``sw2_on``
     - in
     - switch 2 closed (1.8 V copy)
   * - ``n_reso``
     - in [3:0]
     - N, cycles an event
   * - ``charge``
     - out
     - high from the N-th counted edge until ``done`` or ``timeout``
   * - ``arm_deep``
     - out
     - high while the next edge would be the N-th

``zc`` is an event, never a clock. No clock tree is built on it and no timing is derived from its
period. The sequencer tolerates irregular spacing and a repeated edge, and a ``done`` that is
already high, or that pulses before switch 2 closes, is never taken as the end of charging.

Arming
------

``zc`` rises when ``vc`` crosses 0 V upward and falls only when ``vc`` goes below -V_arm, so every
counted edge follows a real swing. V_arm is about 30 mV for edges 1 to N-1 and about 200 mV (150 to
250 mV at every corner) before the N-th edge, selected by ``arm_deep``. The shallow level arms the
first, small trough at 1 uW (about 66 mV deep), so N is exactly the number of cycles an event. The
deep level sits above the largest swing that the coil current left by a late ``done`` can start in
an idle tank (75 uA, 170 mV), so a tank with no received power cannot trigger itself, and below the
trough before the counted edge (0.39 to 0.58 V at the settings table's rows, and about 0.28 V at N = 4
and 1 uW, a setting the tracker passes through after a step down in power).

Operation
---------

1. Resonance. Switch 1 is on and switch 2 off. The EMF builds the tank up from rest with the
   envelope time constant 2L/(R_L + R_SW1), about 194 us.
2. Switch into charging at the N-th counted edge. Switch 1 opens first. ``lx`` rises on the coil
   current into the 1 pF from ``lx`` to vss and reaches V_BAT in 12.5 to 30 ns. Switch 2 closes at
   most 10 ns after switch 1 opened.
3. Charging. ``sw2_on`` starts the charge timer and the ring's start delay and releases the
   detector latch. The ring, and with it ``det_clk``, runs once the delay has passed, so the
   detector is clocked for the last few cycles of the window only, as in Choi et al., Section III.
   The delay must stay below about 300 ns at every corner. A window shorter than the delay (the
   first event after the field stops, for example) ends only at the first clock edge, with the
   coil current reversed by V_BAT / L times the excess. Beyond about 300 ns at 3.0 V that reverse
   current leaves a swing above the deep arm level, and the tank would trigger itself from the
   battery.
   The coil current falls linearly for L I_pk / V_BAT, 0.5 to 0.75 us at the operating points and up
   to 1.41 us for a 1 V tank at 2.25 V. ``done`` rises when ``lx`` falls to ``vbat``.
4. Return. Switch 2 opens, and switch 1 closes within 30 ns of it at every corner, still break
   before make. With 75 uA of reverse coil current left, ``lx`` would pass -0.4 V 54 ns after
   switch 2 opens. The ring stops and the detector latch is reset.

The charge timer bounds a window whose ``done`` is missing. Its minimum, 1.5 us, exceeds the longest
valid charging time, 1.41 us, so it never cuts a window short while the coil still conducts.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - budget
     - limit
     - share
   * - 1.8 V supply at 4 uW, typical
     - 300 nA
     - zero_cross 140 with mirror and reference, drivers and level shifters 30, sequencer (Liberty estimate) 50, margin 80
   * - battery drain, idle, 70 C, 3.0 V
     - 10 nA
     - switch2 1, switch1 wells 1, level shifters 2, detector 1, supply monitor 1, charge timer 1, ring 1, margin 2
   * - abs(V_C) at switch, 2 uW
     - 80 mV
     - ZCD offset 15, ZCD delay 400 ns = 47, sequencer, bridges and drivers 50 ns = 6, margin 12
   * - V_BAT detector offset, 3 sigma
     - 10 mV
     - input pair 1.4 mV rms (64 um2 a device), latch pmos 1.7 and reset devices 0.5 mV rms at the input at ff, mean +1 to +2 mV from the kickback into ``lx``'s 350 ohm source
   * - ``done`` to switch 2 off
     - 100 ns
     - half a det_clk period, latch, level-down, sequencer and driver
   * - switch 2 off to switch 1 on
     - 30 ns
     -  
   * - ring start
     - 100 ns
     -  
   * - charge timer
     - 1.5-2.3 us
     -  

Testbench
---------

The whole-receiver decks drive the coil from an EMF in series with it and hold P_IN, the source's
average power into the coil over the ten events from the first switch into charging to the
eleventh, to its target. The P_IN of a fixed field is rough in its amplitude, because the coil
current left by each event moves the next build-up by several percent. The field's level therefore
follows the energy received since about the first switch against the target, with a 100 us time
constant and a +/-20% range. A pass that misses the target by more than 1.5% is run again from the
mean level reached, at most three passes, and a window that misses by more than 2% fails. Net
energy adds the sequencer's energy, estimated from the kit's Liberty, to the 1.8 V supply's. Each
deck prints ``energy_balance_pj``, the loss inside the core over the window, which must be positive
in a simulation that conserves energy.

Automatic settings
------------------

Nothing on the chip measures P_IN, and in an implant it moves with the coil's alignment, so a user
cannot apply the settings table from the pins alone. With the pin ``auto`` high, a tracker chooses
N and the three codes from the tank itself while charging goes on. With ``auto`` low the pins set
them, as before. The tracker's rule is settled in the timed model (``model/rigtank_track.sv``) and
its table is written by ``make sweep``. The circuits, a peak detector on ``vc`` and the tracker's
logic, follow the rule. The logic is built and checked against the model's rule, and the peak
detector is not built yet, so the receiver has no automatic mode so far.

The quantity read is V_N, the depth of the trough of V_C before the N-th counted rising edge, a
quarter period ahead of the switch. For a given field it grows with N as the tank builds up, about
as 1 - exp(-N T / tau), and at a given N it is proportional to the field's amplitude, so the pair
(N, V_N) gives the field with no stop for saturation and no sample and hold. The table's powers are
names for fields: P_IN is what the receiver draws at the table's own setting in that field. At a
fixed P_IN, V_N hardly moves with N (0.28 V at N = 4 and 0.37 V at N = 9 at 1 uW, in a linear tank
model), because a longer build-up needs a weaker field for the same power. In the receiver at the
table's settings V_N is 0.39 V at 1 uW (N = 9), 0.44 to 0.46 V at 2 uW (N = 5) and 0.56 to 0.58 V at
4 uW (N = 4), within 3% over the corners.

.. list-table::
   :header-rows: 1

   * - cell or module
     - function
     - ports
   * - ``peak_detector``
     - latches ``below`` once ``vc`` has gone below -V_L(``pk_code``) since its clear. Enabled from ``arm_deep`` rising (count N - 1) until the next rising crossing of ``vc``, armed or not, so it draws current for about one resonance cycle an event and never stays on when the N-th edge does not come. g5v0d10v5 on ``vc``
     - vc, pk_code[2:0], enable, clear, iref, vdd, vss, below
   * - ``rigtank_tracker``
     - the search and the table look-up, event-driven like the sequencer. Its always-on state is N and the last reading
     - auto, rst_n, arm_deep, charge, sw2_on, timeout, below, the pins, n_reso, zcd_code, osc_code, delay_code, pk_code, enable, clear

The levels are V_L(k) = 0.25 V x 2^(k/4), k = 0 to 7 (0.250, 0.297, 0.354, 0.420, 0.500, 0.595,
0.707 and 0.841 V), which cover the troughs that occur from 0.7 to 5.6 uW. A level step is a factor
of sqrt(2) in the field's power. The levels come from one reference and one divider, so their
common error is at most +/-10% at every corner and two neighbours keep their ratio within +/-3%,
and the comparator's offset is at most 10 mV at 3 sigma.

**Search.** The search is successive approximation over the levels, one bit an event. The first
event of a search compares the trough with level 4, the second with level 2 or 6, the third with
the odd level between, and the three answers give the reading r from 0 to 7, meaning V_L(r) <= V_N
< V_L(r + 1) (r = 0 below 0.297 V, r = 7 at or above 0.841 V). Level 0 is not used by the search. A
search takes three events and a new one starts at once.

**Rule.** The table has a row for every N from 1 to 15. Each row holds a hold band of readings,
from b_N to t_N, and for each reading the next N and the codes. A reading implies a field at its N.

- A reading inside the band holds N.
- Below the band, N rises by one.
- Above the band, N falls to the highest N that would hold the weakest field the reading allows,
  as many steps as it asks.
- A time-out lowers N by one at once.
- Every change of N restarts the search, because a reading belongs to the N it was taken at.
- N stays within 1 to 15. Reset returns N and the codes to the defaults, the table's 2 uW row.
- With ``auto`` low the tracker does not search. When ``auto`` rises, it takes the N in use from
  the pins, with the reading at the top of its band, and starts a new search, so no bit of an
  older search is used.
- With no field, or a field too weak to arm, nothing fires and nothing is searched.

**Hold bands.** At a given field V_N grows by about one level from N to N + 1 (a factor 1.2, the
levels' own ratio), so bands of two readings centred on each N's own trough leave no overlap
between neighbours, and a field between them sends N back and forth. The bands are therefore set
from two fields for each pair of neighbours: below the fall field N gives way to N + 1, and at or
above the rise field N + 1 gives way to N. Each is the field of a level at that N, and the rise
field is at least 1.12 times the fall field, so every field between them holds whichever N it
finds. A time-out, the charge timer ending a window that ``done`` did not end, moves N to N - 1,
whose band holds that field, because the rise field of N is at least 1.12 times the fall field of
N - 1. The
strongest field at which the settings table runs N + 1 must stay at N + 1 with the levels 10% high
or low and moved 3% on their own, because at a fixed field an event of one cycle fewer loses far
more than one of one cycle more. For the pairs above the default row this bounds the rise field,
which leaves the search from reset free to reach the lower N of stronger fields; at and below it,
the fall field. An N that the settings table does not use takes the field log-linear in N between
its neighbours'.

**Codes.** The codes are looked up by N and the last reading, so one N can serve two neighbouring
rows of the settings table with their own codes. Where the settings-table row nearest the field a
reading implies has the present N, the entry takes that row's codes, so where the tracker settles
on the table's N at the table's power it runs exactly the table's setting. Every other entry takes the codes that rank best over the
corners in fixed-field runs at N in that field, over every zero-crossing code with the settings
table's ring code. N and the codes are taken once an event, while switch 1 closes after charging,
and the sequencer fires at the first counted edge with count >= N, so a change of N, or of
``auto``, in mid-count never skips an event.

**Table.** ``make sweep`` runs the model over N from 1 to 15, the zero-crossing code and the ring
code, at P_IN from 0.7 to 5.6 uW in steps of a factor sqrt(2), at every corner with a parameter
file. The delay code stays at 2, the only one the datasheet allows, and the ring codes start at 8,
because a window can leave V_BAT / L (T_clk + decision + opening) in the coil, 35.6 uA at ff and 3.0 V
with code 6 against 30.5 uA with code 8. At each power it chooses the setting with the highest
efficiency at the worst corner, ranked by the typical corner within 0.1 point, among those whose
every window ends by ``done``, whose events run exactly N cycles, whose coil current at switch 2's
opening stays within +/-30 uA and whose abs(V_C) at the switch stays within 80 mV (65 mV at 2 uW,
80 mV less the comparator's offset budget). An event whose trough before the N-th edge does not
pass the deep arm level runs N + 1 cycles, so the same check keeps every chosen row clear of the
arm level. It then runs the fixed fields of those rows and the fields between them, and writes the
tracker's table as a generated SystemVerilog include, ``model/rigtank_table.svh``, whose first
lines name its generator and the run that gave the block parameters. The generator checks in the
model, at every corner with the levels at -10%, 0 and +10% and with each level moved by +/-3% on
its own, that no reading sends N back and forth at the table's fields and between them.

**Budgets and checks.** These are the project's own rows, run by the ``tracker_check`` bench on the
model at every corner with the levels at -10%, 0 and +10%.

.. list-table::
   :header-rows: 1

   * - check
     - limit
   * - events to settle from reset at 1, 1.4, 2, 2.8 and 4 uW
     - 16
   * - events to settle after a step from 1 to 4 uW, and after the step back
     - 16
   * - time-outs through the step
     - 0
   * - changes of N that reverse the previous change, at a fixed P_IN
     - 0
   * - efficiency over ten events after settling, less the table's own setting at that power
     - -2 points
   * - tracker energy, peak detector and logic, at 1 uW
     - 3% of P_IN at typical, 6% at ff and 70 C

The peak detector takes at most 15 nA from vdd while enabled, none while disabled and under 0.1 nA
from vbat. At 1 uW (N = 9), enabled one cycle in nine, that is 3 nW at 15 nA, 0.3% of P_IN. The
logic's leakage is the larger term at ff and 70 C, where the sequencer's 34 cells already leak 72.5
nW (Liberty estimate), about 2.1 nW a cell. A tracker of 100 cells would leak about 210 nW there,
21% of P_IN at 1 uW and about 5 points of efficiency at 4 uW, with ``auto`` high or low. The 6% leaves
about 26 cells, so only N, the reading and the search's state (about ten flip-flops) are always on,
and the look-up and the rule are powered only at their decision once an event. The tracker's
leakage, taken from its synthesised netlist, joins the 1.8 V budget.

**Logic.** The tracker's logic, ``rtl/rigtank_tracker.sv``, is event-driven like the sequencer.
Each register is clocked by the edge of an event and cleared by ``rst_n``, and no clock runs.
``rtl/rigtank_control.sv`` joins the tracker and the sequencer into one block, in which the
tracker's ``n_reso`` (the pins' N while ``auto`` is low) is the sequencer's N. The level under test
is kept as ``pk_code`` itself. Its lowest set bit is the bit under trial, so the search passes
through 4, then 2 or 6, then an odd level, and the third answer completes the reading.

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - clocked by
     - cleared by (value)
     - holds
   * - ``n_held``
     - 4
     - ``sw2_on`` falling
     - ``rst_n`` (``TABLE_DEFAULT_N``)
     - N after the last decision
   * - ``reading_held``
     - 3
     - ``sw2_on`` falling
     - ``rst_n`` (``TABLE_DEFAULT_READING``)
     - the last reading
   * - ``trial``
     - 3
     - ``sw2_on`` falling
     - ``rst_n`` (4)
     - ``pk_code``, the answers so far and the bit under trial
   * - ``seen_mark``
     - 1
     - ``sw2_on`` falling
     - ``rst_n`` (0)
     - ``restart_mark`` as of the last decision
   * - ``n_taken``
     - 4
     - ``auto`` rising
     - ``rst_n`` (``TABLE_DEFAULT_N``)
     - N from the pins, held within 1 to 15
   * - ``restart_mark``
     - 1
     - ``auto`` rising
     - ``rst_n`` (0)
     - set unequal to ``seen_mark``
   * - ``answer``
     - 1
     - ``charge`` rising
     - ``rst_n`` or ``auto`` low (0)
     - ``below`` at the counted edge
   * - ``answered``
     - 1
     - ``charge`` rising
     - ``rst_n`` or ``auto`` low (0)
     - an answer taken since ``auto`` rose or reset ended
   * - ``timed_out``
     - 1
     - ``timeout`` rising
     - ``rst_n``, ``auto`` low or ``sw2_on`` low (0)
     - a time-out while switch 2 was closed

Every decision is taken as ``sw2_on`` falls with ``auto`` high. While the two marks differ,
``auto`` has risen since the last decision, so N is ``n_taken``, the reading is ``table_top(N)`` and
``pk_code`` is 4. A window that was already under way when ``auto`` rose or reset ended gives no
bit. The codes and the rule's next N are combinational logic from the generated include, on the N
and reading in use, and have no registers of their own.

The block goes through the kit's stock OpenROAD flow as one design of 438 cells after synthesis,
25 of them flip-flops (19 the tracker's), against 32 for the sequencer alone (``sequencer_flow``,
``signoff sim`` on commit afefddf). Nearly all of the tracker's cells are the table's look-up, which
is always powered. The Liberty estimate of the block with the mapping of the sequencer's energy
estimate (336 cells, run by hand on the same commit) is 499 nW of leakage at ff and 70 C, 426 nW
more than the sequencer alone and 43% of P_IN at 1 uW, so the logic misses the 6% budget above
until the look-up is powered only at its decisions.

Changes from the first plan
---------------------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - two arm levels, selected by ``arm_deep`` from the sequencer
     - a single -100 mV level misses the first trough at 1 uW (N wrong by one) and is beaten by the residual swing left by a late ``done`` in an idle tank
   * - switch 1 closes within 30 ns of switch 2, not 80 ns
     - with reverse coil current left, ``lx`` reaches -0.4 V in 54 ns
   * - charge timer 1.5 to 2.3 us, not 1.0 to 1.6 us
     - a 1 V tank at 2.25 V charges for 1.41 us
   * - whole-receiver benches are command benches that run the same plain deck several times
     - d_cosim's Icarus cannot restart within one ngspice process, so the P_IN calibration passes run as separate ngspice runs
   * - switch 1's NMOS gate driven at V_BAT level, not from vdd
     - from vdd at 1.62 V the NMOS opened above V_C of about +0.7 V, and the PMOS does not conduct near zero
   * - the well junction of switch 1 as its capacitance
     - the kit's diode model for it created or lost tank energy with the time step
   * - the ring biased from the 10 nA reference, its pull-downs starved, the bias settled between events
     - a poly resistor on V_BAT switched by ``sw2_on`` gave 9.5 to 52 MHz over the corners and short first periods
   * - a coded start delay (``det_delay``) before the ring runs
     - the detector took 1.8 to 4 pJ a cycle for 11 to 17 cycles a window
   * - the V_BAT detector's latch fired by weak reset devices against strong pmos
     - with 1 x 1 um latch devices the latch fired after the preamplifier's outputs had fallen onto its tail at V_BAT 3.0 V, and the offset at ff spread past +400 mV
   * - det_clk about 20 MHz, not 10 MHz
     - a period of lateness leaves V_BAT T / L in the coil, 35 uA at 10 MHz, against +/-30 uA allowed at opening
   * - the simulations watch charges of 1e-16 C (``chgtol``)
     - latches of a few fF flipped inside long steps, and ``done`` rose falsely
   * - the field's level held on the energy received, not searched by secant passes
     - with the detector clock's sawtooth in the left coil current, P_IN moved by 0.4 to 0.6% for a 1.3 to 3.3% step in amplitude, and three passes did not converge
   * - the tracker, a peak detector on ``vc`` and a search in logic, sets N and the codes with ``auto`` high
     - P_IN is not measured on the chip and moves in an implant, so the table cannot be applied from the pins
