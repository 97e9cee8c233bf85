rigtank datasheet
=================

rigtank is a resonant current-mode wireless power receiver and battery charger for an implantable
sensor chip on SKY130. The receiver coil and the 1.4 nF tank capacitor resonate at 50 kHz. The tank
builds up energy from the field over N cycles, and at the N-th counted rising zero crossing of the
tank voltage V_C, when nearly all of its energy is in the coil current, that current is switched
straight into the battery for under a microsecond. There is no rectifier and no regulator. The
technique follows Choi et al., "A Resonant Current-Mode Wireless Power Receiver and Battery Charger
With -32 dBm Sensitivity for Implantable Systems", IEEE Journal of Solid-State Circuits, December
2016.

The IP contains switch 1 (tank to coil), switch 2 (coil to battery), their driver and level
shifters, a zero-crossing detector on V_C, a V_BAT detector clocked by a gated ring oscillator, a
charge timer, a supply monitor and the sequencer, a small event-driven logic block. The user sets
N and three codes for the received power, from the table below.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - range
     - function
   * - ``lx``
     - analog
     - -0.4 V to V_BAT plus switch 2's drop while it conducts
     - switched end of the receiver coil. The figures hold with the 1 pF from ``lx`` to vss of the operating conditions
   * - ``vc``
     - analog
     - +/-1 V in operation
     - top plate of the tank capacitor
   * - ``vbat``
     - supply
     - 2.25 to 3.0 V
     - battery, charged through switch 2
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V
     - core supply of the detectors, ring bias and logic
   * - ``vss``
     - ground
     -
     - ground, and the coil's other end
   * - ``iref``
     - input
     - 10 nA
     - bias reference. The IP sources the current from vdd, and the reference draws it from ``iref`` to vss
   * - ``rst_n``
     - input
     - 0 or vdd
     - clears the sequencer and returns it to resonance, and holds both switches open while low
   * - ``n_reso[3:0]``
     - input
     - 1 to 15
     - N, resonance cycles an event
   * - ``zcd_code[3:0]``
     - input
     - 1 to 15
     - zero-crossing detector bias, code x 10 nA
   * - ``osc_code[3:0]``
     - input
     - 0 to 15
     - ring frequency, about 20 MHz at code 8
   * - ``delay_code[2:0]``
     - input
     - 0 to 2 (see operating conditions)
     - V_BAT detector start delay, about 100 ns a step after switch 2 closes

Operation
---------

In resonance, switch 1 joins ``lx`` to ``vc`` and switch 2 is open. The zero-crossing detector
arms when V_C falls below about -30 mV, or about -200 mV before the N-th edge, and its output
``zc`` rises when V_C next rises through zero. The sequencer counts these edges. At the N-th it
asserts ``charge``, switch 1 opens, and switch 2 closes at most 10 ns later, so the coil current
flows into the battery and falls at V_BAT / L. The charge timer and the ring's start delay begin
when switch 2 closes. Once the delay has passed, the ring clocks the V_BAT detector, which asserts
``done`` at the first clock edge with ``lx`` below ``vbat``, when the coil current has reached
zero. Switch 2 then opens, switch 1 closes within 30 ns, and the tank builds up again from rest.
The charge timer ends a window whose ``done`` is missing after 1.5 to 2.3 us. With ``vdd`` below
about 1.2 V, or with ``rst_n`` low, the supply monitor holds both switches open, so the field
cannot ring the tank up while the sequencer is unpowered or in reset.

``zc`` and ``done`` are events, never clocks. The sequencer has no clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typical
     - max
   * - core supply ``vdd``
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - battery ``vbat``
     - 2.25 V
     - 2.5 V
     - 3.0 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - received power P_IN (the source's average power into the coil)
     - 1 uW
     -
     - 4 uW
   * - coil
     -
     - 7.2 mH, 44.4 ohm (Q 51 at 50 kHz)
     -
   * - tank capacitor, from ``vc`` to ``vss``
     -
     - 1.4 nF
     -
   * - capacitance from ``lx`` to ``vss``
     -
     - 1 pF
     -
   * - bias reference, drawn from ``iref`` to ``vss``
     -
     - 10 nA
     -

The detector start delay must stay below about 300 ns at every corner, which ``delay_code`` 2
gives (244 ns at typical). After the field stops, an event can still fire with the tank just
above the deep arm level, and its window is then shorter than a longer delay. The coil current
then reverses from the battery and, above about 410 ns at 3.0 V and fast corners, leaves a swing
that fires the next event, so the events sustain themselves from the battery.

While ``rst_n`` is low or ``vdd`` is absent, the supply monitor holds both switches open, so the
field cannot ring the tank up, and no device on ``lx`` or ``vc`` sees more than V_BAT (``stall``
bench, row stall_gate_stress). A closed switch 1 in reset would let the tank ring to 2.03 V at ff
and 3.0 V, where switch 1's NMOS gate passed its 5.0 V rating 0.82 ms after the field started
(the stall deck before this guard).

At 4 uW, N must stay at or below 5. The charge timer is specified from 1.5 us, and a window after
N = 6 at 4 uW and 2.25 V lasts about 1.56 us (hand estimate from the model's window length), so
a timer at its shortest would end it with current still flowing. At 2 uW the same estimate gives
about 1.3 us at N = 12, so every N up to 12 stays within 1.5 us at 1 and 2 uW.

Settings against received power
-------------------------------

The settings are chosen by the model's search (``make sweep``) over N from 1 to 15, the
zero-crossing code and the ring code, at each power and every corner. At each power the table holds
the setting with the highest efficiency at the worst corner (within 0.1 point, the best at the
typical corner), among those whose every window ends by ``done``, whose events run exactly N cycles,
whose coil current at switch 2's opening stays within +/-30 uA and whose abs(V_C) at the switch
stays within 80 mV (65 mV at 2 uW, so that the comparator's offset fits under the specification's 80
mV). Ring codes start at 8, because a slower clock can leave more than 30 uA in the coil at 3.0 V.
The delay code stays at 2. The table comes from the search of ``make sweep`` on commit 2d8ef3d, ten
events a run, with the block parameters of ``make params`` on 5066180, taken before the V_BAT
detector was redrawn. Its records are ``doc/sweep/choice.csv`` and ``points.csv``. The figures below
are the model's (tt / ss / ff) at the table's settings, from ``make sweep`` on commit a53b31a with
the present block parameters (``model/params``, ``make params`` on 673c35e). That search chose the
same settings from 1 to 5.6 uW, and N = 9 at 0.7 uW (-26.7% at ff against -28.1% at N = 8). Its
records are not committed, and the 0.7 uW row and the tracker's table are unchanged.

.. list-table::
   :header-rows: 1

   * - P_IN
     - N
     - ``zcd_code``
     - ``osc_code``
     - ``delay_code``
     - efficiency, model
     - abs(V_C) at the switch, model
   * - 0.7 uW
     - 8
     - 3
     - 8
     - 2
     - 1.3 / 13.7 / -28.1%
     - 70 / 73 / 59 mV
   * - 1 uW
     - 7
     - 4
     - 8
     - 2
     - 16.6 / 26.8 / -7.2%
     - 66 / 70 / 59 mV
   * - 1.4 uW
     - 6
     - 4
     - 8
     - 2
     - 28.6 / 37.6 / 9.6%
     - 76 / 78 / 65 mV
   * - 2 uW
     - 5
     - 8
     - 8
     - 2
     - 36.0 / 44.5 / 20.3%
     - 57 / 59 / 49 mV
   * - 2.8 uW
     - 4
     - 6
     - 8
     - 2
     - 46.8 / 53.6 / 33.4%
     - 74 / 78 / 64 mV
   * - 4 uW
     - 4
     - 8
     - 8
     - 2
     - 52.8 / 58.1 / 41.7%
     - 74 / 76 / 65 mV
   * - 5.6 uW
     - 3
     - 8
     - 8
     - 2
     - 59.2 / 64.3 / 49.2%
     - 77 / 79 / 67 mV

Near the best N the curves are flat, and the choice trades the typical corner against the fast
one, where the sequencer's leakage (72.5 nW, Liberty estimate) is 7% of 1 uW and the model reads
net energy below zero at 1 uW and under. The sign-off rows run at the 1, 2 and 4 uW rows. Against
the settings before the search (zero-crossing code 4 at 4 uW, N = 9 and code 2 at 1 uW), the 4 uW
row's code 8 lowers abs(V_C) at the switch from 90 to 108 mV to 64 to 76 mV (transistors) at a cost
of about one point of efficiency, and the 2 uW row is unchanged.

Electrical characteristics
--------------------------

Figures are from the clean-clone sign-off of commit cb5bc4d (``.ci/run``). The corners are
tt_27C_1v80 (V_BAT 2.5 V), ss_0C_1v62 (2.25 V) and ff_70C_1v98 (3.0 V). Min and max are the
extremes over the three corners and typical is tt. Whole-receiver figures come from transistors,
with switch 1, switch 2, the switch driver with its level shifter and the V_BAT detector simulated
from their extracted layouts and the other blocks from their schematics, at the settings of the
table above (N = 4, 5 and 7 at 4, 2 and 1 uW, zero-crossing code 8, 8 and 4, ring code 8). Each
window's ten events are counted with their own build-ups, under a field held through each build-up.

.. list-table::
   :header-rows: 1

   * - characteristic
     - conditions
     - min
     - typical
     - max
     - source
   * - efficiency
     - P_IN 4 uW, ten events
     - 40.8%
     - 52.2%
     - 57.2%
     - charge_4u, extracted
   * - battery energy, ten events
     - P_IN 4 uW
     - 1701 pJ
     - 1947 pJ
     - 2063 pJ
     - charge_4u, extracted
   * - 1.8 V supply current
     - P_IN 4 uW
     - 186 nA
     - 195 nA
     - 251 nA
     - charge_4u, extracted
   * - efficiency
     - P_IN 2 uW, corner's V_BAT
     - 18.2%
     - 35.4%
     - 42.7%
     - charge_2u, extracted
   * - net energy, ten events
     - P_IN 2 uW, V_BAT 2.5 V
     - 507 pJ
     - 707 pJ
     - 807 pJ
     - charge_2u, extracted
   * - abs(V_C) at the switch into charging
     - P_IN 2 uW
     - 52 mV
     - 61 mV
     - 63 mV
     - charge_2u, extracted
   * - abs(V_C) at the switch into charging
     - P_IN 4 uW
     - 63 mV
     - 72 mV
     - 75 mV
     - charge_4u, extracted
   * - net energy, ten events
     - P_IN 1 uW, typical only
     - 
     - 200 pJ (14.3%)
     - 
     - charge_1u, extracted
   * - coil current when switch 2 opens
     - P_IN 2 and 4 uW
     - -20.0 uA
     - -6.9 to -17.7 uA
     - -6.2 uA
     - charge_2u and charge_4u, extracted
   * - battery drain, no field
     - 70 C, V_BAT 3.0 V
     - 0.72 nA
     - 0.81 nA
     - 1.35 nA
     - idle, extracted
   * - battery charge over power-up, battery attach and vdd loss
     - 
     - 26.9 pC
     - 
     - 63.3 pC
     - powerup, extracted
   * - largest gate-to-channel voltage in a stall
     - vdd absent or in reset, 4 uW field
     - 2.31 V
     - 2.56 V
     - 3.06 V
     - stall, extracted
   * - V_BAT detector offset, mean +/- 3 sigma
     - 30 samples a corner, ``lx`` from +400 to -400 mV
     - -4.3 mV
     - -4.0 to +6.1 mV
     - +8.2 mV
     - vdet_offset_wide, schematic
   * - V_BAT detector offset, mean +/- 3 sigma
     - 30 samples, typical
     - -4.3 mV
     - 
     - +6.7 mV
     - vdet_offset, extracted
   * - zero-crossing comparator offset, mean +/- 3 sigma
     - 30 samples, typical
     - -11.7 mV
     - 
     - +5.7 mV
     - zcd_offset, schematic
   * - switch 1 resistance out to abs(V_C) = 1 V
     - 
     - 23.9 ohm
     - 
     - 57.3 ohm
     - switch1_swing, extracted
   * - switch 1 off to switch 2 on
     - 
     - 2.9 ns
     - 3.9 ns
     - 6.0 ns
     - switch_drive, extracted
   * - switch 2 off to switch 1 on
     - 
     - 2.9 ns
     - 3.7 ns
     - 4.6 ns
     - switch_drive, extracted
   * - deep arm level of the zero-crossing detector
     - 
     - 176 mV
     - 
     - 227 mV
     - zero_cross, schematic
   * - ring frequency
     - ``osc_code`` 8
     - 18.6 MHz
     - 
     - 20.5 MHz
     - ring_osc, schematic
   * - ring start to the first full clock edge
     - ``delay_code`` 0
     - 3.9 ns
     - 5.7 ns
     - 8.1 ns
     - ring_start, schematic
   * - detector start delay
     - ``delay_code`` 7
     - 662 ns
     - 718 ns
     - 796 ns
     - ring_start, schematic
   * - V_BAT detector energy a clock cycle
     - 
     - 1.6 pJ
     - 2.3 pJ
     - 4.2 pJ
     - vbat_detector, extracted
   * - charge timer
     - 
     - 1.76 us
     - 1.87 us
     - 2.07 us
     - charge_timer, schematic
   * - model less transistors, efficiency
     - P_IN 4 uW
     - +0.52 pp
     - +0.52 pp
     - +0.89 pp
     - model bench, model and extracted

Typical is left blank where the run's report gives only the extremes. Before the search moved
the 4 uW row from zero-crossing code 4 to code 8, that row read 54.2, 57.4 and 41.3% (tt, ss, ff)
with abs(V_C) at the switch of 90 to 108 mV (clean-clone sign-off of 9271cd5).

The sequencer is 32 standard cells of sky130_fd_sc_hd (6 flip-flops). With the tracker's logic it
goes through the kit's stock OpenROAD flow as one block of 438 cells after synthesis, which routes
with no violation, and whose worst setup and hold slack over the slow and fast corners with a 5%
derate are 2.20 ns and 0.21 ns (``sequencer_flow``, clean-clone sign-offs of 310db92 and 1ba999c). The
sequencer's reset test in Icarus found no unknown output after reset from 1845 reachable states,
and the tracker's none from 2707.

Loss budget at 4 uW
-------------------

The model splits the energy lost inside the IP into the three terms of the budget, per event:
conduction in both switches, switching (gate charges times their supply) and control (ring and
detector cycles, the sequencer, the zero-crossing detector and other static currents). The
transistor receiver gives the total alone, as its energy balance (the energy from the field and
the 1.8 V supply less the battery's gain, the coil and battery resistances and the change in
stored energy). The sequencer, simulated as logic, is outside that balance, so it is taken out
of the model's control term for the comparison. Both are from the model bench of the same run, at
the 4 uW row's settings. The zero-crossing code 8 adds about 5 pJ an event of control against code 4.

.. list-table::
   :header-rows: 1

   * - pJ an event
     - tt
     - ss
     - ff
   * - conduction, model
     - 27.7
     - 28.8
     - 27.5
   * - switching, model
     - 11.3
     - 7.8
     - 15.4
   * - control less the sequencer, model
     - 61.8
     - 47.8
     - 85.9
   * - total, model
     - 100.8
     - 84.4
     - 128.8
   * - total, transistors (energy balance over ten events, divided by ten)
     - 100.5
     - 86.2
     - 128.6
   * - sequencer (Liberty estimate, in both)
     - 5.5
     - 4.1
     - 13.8

The coil's own resistance is outside these totals. The detector's clock cycles dominate the control
term at ff, where the detector takes 4.2 pJ a cycle against 0.35 pJ in the plan's budget.

Curves
------

.. figure:: sweep/efficiency_vs_n.png

   Efficiency at the worst corner against N at each power from 0.7 to 5.6 uW, each N at its best
   codes, from the model with the block parameters of ``make params`` on 5066180 (``make sweep``
   on commit 2d8ef3d, ``doc/sweep/efficiency_vs_n.csv``). A square marks the chosen
   setting, a cross a setting that misses a limit at some corner.

.. figure:: datasheet/efficiency_vs_power.png

   Efficiency against P_IN at each corner. Dots and squares are transistors from the clean-clone
   sign-off of 555616e (extracted drawn blocks), at the corner's V_BAT and at 2.5 V, at the
   settings table's rows; lines are the model at the settings table's rows
   (``tools/efficiency_vs_power.py``, ``doc/datasheet/efficiency_vs_power.csv``).

.. figure:: tracker/step.png

   The tracker on the model (``make tracker`` on commit 2d8ef3d): N and each event's efficiency from reset at 1 uW,
   through a step to 4 uW at event 31 and back at event 61, at each corner with the levels at their
   nominal values. The tracker is settled in the model alone, and its circuits are not built.

Layout
------

.. figure:: rigtank_core_layout.png

   Switch 1, switch 2, the switch driver with its level shifters and the V_BAT detector, drawn by
   ``layout/rigtank_core.py``. Each passes DRC and LVS in its own sign-off configuration. The
   zero-crossing detector, ring, charge timer and supply monitor are not drawn yet, and the
   wiring between blocks is estimated.

Unmet and open items
--------------------

Every limit of the specification is met in the sign-off run quoted above, at every corner, the
V_BAT detector's offset on its schematic among them. One row of the receiver is open. The V_BAT
detector decides with ``lx`` up to 1.7, 1.5 and 2.4 mV above ``vbat`` (tt, ss, ff) at its deciding
clock edge in two of four clock phases (detector_early_done, none allowed), which leaves a few uA
flowing into the battery when switch 2 opens. Four variants of its tail and input pair did not
cure it, and a deliberate skew of its pair was not tried on the redrawn detector.

The automatic settings are not yet a mode of the IP. Their rule is settled in the model, where
the tracker settles within 12 events with no time-out and no reversal of N, and its efficiency
after settling misses the settings table's own by up to 3.4 points against 2 (at 2.8 uW and ff,
with the levels 10% low), with six tables recorded in the design notes. The tracker's logic is
built and matches the model's rule, but its table look-up leaks about 499 nW at ff and 70 C
(Liberty estimate), far over its budget, and the peak detector is not built.

Further items are open and listed in ``signoff/pending``, which CI prints:

* at the range crossings of process, supply, temperature and passives, run by hand on the
  schematic, the charge timer leaves 1.5 to 2.3 us (1.19 us with slow transistors and low
  passives, 2.43 and 3.12 us at 3.0 V with slow, and with fast transistors and high passives). The
  kit's resistor and capacitor alone spread 1.91 to 1 over those corners, and three recorded
  designs did not hold the window;
* with the V_BAT detector 10 mV late (the offset row's limit) the coil current left when switch 2
  opens reached -43 to -55 uA (run by hand at N = 3), beyond the +/-30 uA that the nominal rows
  hold, while efficiency moved by at most 1.2 points. No fixed skew of the detector holds +/-30 uA at
  both 3 sigma ends without a trim.
* above about 0.55 V of V_C (4 uW and up) the zero-crossing detector's arm comparator clears its
  latch before the zero comparator's set has released, so ``zc`` falls on a slow edge. At a looser
  simulation tolerance that edge turned back and the sequencer counted an extra edge, which runs an
  event of N - 1 cycles. The sign-off's runs show no such event, and the latch is not mended.

The V_BAT detector takes 1.6 to 4.2 pJ a clock cycle (see the loss budget), against 0.35 pJ in the
plan's budget. It is the largest control term, and every row is met with it.
