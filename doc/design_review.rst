Design review
=============

The plan was reviewed three times, each time by readers that had no part in it and saw only the
specification and the plan. The first review covered the first plan (R1 to R13), the second added
four cases (C1 to C4) to it, and the third read the plan as changed by those findings (D1 to D7),
now in the Architecture chapter. The cases were worked by hand with a few single-device DC runs,
and no circuit was simulated for them. Each row gives the failing case, its severity, the fix taken
or the reason for none, and the run that covers it. Figures named in the last column are printed
by the charge, idle and block benches.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``done`` from a stale latch, or evaluated before switch 2 closes, ends a window with 234 uA in the coil at ff
     - serious
     - ring started by ``sw2_on``, detector latch held reset while switch 2 is off, sequencer takes only a ``done`` edge while ``sw2_on`` is high
     - sequencer bench cases "stale done ignored" and "done before switch 2 closes ignored"; ``coil_current_at_open_ua`` in charge_4u
   * - R2
     - residual coil current restarts an idle tank at ff, 45 to 80 nA against 10 nA
     - serious
     - arm hysteresis, fast return, idle bench starting after two events at 2 uW
     - ``idle.battery_drain_na`` (row battery_drain_idle), ``events_after_field_stopped``
   * - R3
     - a 3 us time-out counted on det_clk lets the coil current reverse to -1.01 mA
     - serious
     - ``charge_timer``, a one-shot on vbat independent of det_clk and vdd
     - sequencer bench "charge falls on timeout"; ``charge_timer`` bench ``timeout_us``; ``timeouts`` in the charge benches
   * - R4
     - vdd lost in charging, or battery attached first, leaves switch 2 closed
     - serious
     - ``supply_monitor`` holds switch 2 off while vdd is below about 1.2 V
     - ``powerup.battery_charge_pc`` (row powerup_battery_charge)
   * - R5
     - P_IN calibrated on two events misses by up to 18%
     - serious
     - window of events 2 to 11, secant calibration on three-event runs, run fails beyond 2%
     - ``p_in_error_pct``, ``calibration_passes``; unit test ``test_input_power_with_a_longer_first_event``
   * - R6
     - sequencer energy missing from every figure
     - serious
     - Liberty estimate per input transition and leakage, added to the 1.8 V energy
     - ``sequencer_energy_pj`` in the charge benches; unit tests of ``tools/sequencer_energy.py``
   * - R7
     - detector clock costs grow with the code, 439 nA at 80 MHz
     - serious
     - det_clk 5 to 20 MHz, costs per cycle
     - ``det_clk_cycles_per_event``
   * - R8
     - no loss line for a late ``done``
     - serious
     - R_SW2 300 to 400 ohm, ``done`` to switch 2 off at most 100 ns
     - ``coil_current_at_open_ua``
   * - R9
     - return gap twice the time ``lx`` takes to reach -0.4 V
     - serious
     - switch 1 closes within 30 ns of switch 2 opening
     - ``sw2_off_to_sw1_on_ns``, ``lx_lowest_return_mv``
   * - R10
     - switch 1 NMOS gate at V_BAT exceeds 5 V in a stall
     - minor
     - gate driven from vdd
     - ``switch_drive`` bench
   * - R11
     - no fixed dead time fits 12.5 to 30 ns
     - minor
     - switch 2 closes at most 10 ns after switch 1 opens
     - ``lx_minus_vbat_at_close_mv``
   * - R12
     - N = 2 beats N = 3 at 4 uW
     - minor
     - the model's sweep decides N
     - open: the model is not built yet, listed in signoff/pending
   * - R13
     - ZCD buffer crowbar not budgeted
     - minor
     - current-limited first buffer stage and a keeper latch
     - ``zero_cross`` bench ``supply_na``
   * - C1
     - a late ``done`` leaves 75 uA, which restarts an idle tank forever at -100 mV arming
     - serious
     - deep arm level (about 200 mV) before the N-th edge, selected by ``arm_deep``
     - rows arm_deep_level and arm_deep_holds_residual; ``idle.events_after_field_stopped``; the idle run with a 10 mV detector offset is not built (listed)
   * - C2
     - -100 mV arming misses the first trough at 1 and 2 uW, so events last N+1 cycles
     - serious
     - shallow arm level (about 30 mV) for edges 1 to N-1
     - ``zc_edges_per_event_min`` and ``_max`` in charge_1u and charge_2u
   * - C3
     - an 80 ns return lets ``lx`` forward-bias switch 1 with 75 uA reversed
     - serious
     - switch 1 closes within 30 ns of switch 2 opening
     - row return_gap; ``sw2_off_to_sw1_on_ns``, ``lx_lowest_return_mv``; no bench yet inserts a 10 mV detector offset (listed)
   * - C4
     - a 1.0 us timer cuts a valid 1.41 us window
     - serious
     - timer 1.5 to 2.3 us
     - row charge_timer_window
   * - D1
     - the deep window 150 to 250 mV fails both ways: the held V_C adds to the idle swing (183 mV), and the trough before the N-th edge is 222 mV at 2 uW, N 2
     - serious
     - the coil current left at opening is now held to +/-30 uA at every corner, a swing of at most 68 mV, so with the held V_C (at most 80 mV at the switch) the idle tank stays below the 150 mV minimum of the deep level. The 10 mV detector offset case is listed
     - rows on the coil current at opening; ``idle`` at ff shows no event after the field stops with the 2 uW settings (1.3 nA), and a run with the 4 uW settings gave the same
   * - D2
     - at 5 MHz a full det_clk period late gives 129 uA reversed and a 293 mV idle swing
     - serious
     - the ring runs from the reference at about 20 MHz at code 8, within 14.4 to 26.8 MHz at every corner
     - row ring_frequency, rows on the coil current at opening
   * - D3
     - the reverse current's energy is in no budget, 24% efficiency at 75 uA
     - serious
     - the left current is -5.8 to -23.3 uA in the charge runs, at most 1.9 pJ an event by 1/2 L I^2
     - ``efficiency_pct``, rows on the coil current at opening
   * - D4
     - switch 1's NMOS opens above V_C of +0.7 V at 1.62 V vdd, and its PMOS never conducts
     - serious
     - switch 1's NMOS gate driven at V_BAT level (S5)
     - ``switch1_swing`` rows
   * - D5
     - timer minimum 1.5 us cuts N 9 to 12 at 4 uW
     - minor
     - open. By hand, a window after N = 6 at 4 uW and 2.25 V lasts about 1.56 us, so N must stay at or below 5 at 4 uW until the model's sweep sets the table
     - listed in signoff/pending (timer_large_n)
   * - D6
     - switch 2 closes 10 ns after switch 1 opens while ``lx`` takes 6 to 38 ns
     - minor
     - none. The cost is recorded by ``lx_minus_vbat_at_close_mv``
     - ``lx_minus_vbat_at_close_mv``
   * - D7
     - the abs(V_C) budget holds at N = 3 alone at 2 uW
     - minor
     - none. The datasheet uses N = 3 at 2 uW
     - ``charge_2u.vc_switch_mv`` (row vc_at_switch_2u)

Review of the first schematic receiver
--------------------------------------

The landed receiver was rerun in a clean clone and its whole-receiver decks were read event by
event at ss, tt and ff. These are the failing cases found there.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - the kit's ``pw2dn`` diode on ``vc`` (rs = 0.9 nohm) gives or takes tank energy with the time step, 6 to 7 efficiency points at 4 uW
     - serious
     - the junction's capacitance stands in the core, no diode model on ``vc`` or ``lx``
     - ``switch1_buildup`` (balance within 1% of the switch's own loss), ``energy_balance_pj`` in the charge decks (rows energy_balance_4u and energy_balance_2u)
   * - S2
     - false ``done``: at ss, 2 uW, 104 ns into a window with no det_clk edge and 135 uA still forward; at ff, 4 uW, after an edge with ``lx`` 30 mV above ``vbat``
     - serious
     - ``chgtol=1e-16`` for every deck, so the step control watches fF nodes
     - rows done_without_clock_4u and done_without_clock_2u, ``lx_minus_vbat_at_decision_mv``, rows on the coil current at opening
   * - S3
     - the ring's current from a poly resistor on V_BAT spreads 9.5 to 52 MHz over the corners, with short first periods at ff and a late first edge at ss
     - serious
     - the ring's bias mirrored from the 10 nA reference, ready between events
     - ring_osc rows on frequency spread and first period, ``first_clock_ns`` in the charge decks, row ring_start
   * - S4
     - the coil current left at opening is a sawtooth of the clock phase, so P_IN is rough in the EMF and calibration takes up to five passes
     - serious
     - a faster clock with a start delay, whole-window calibration passes
     - rows calibration_passes_4u and calibration_passes_2u, rows on the coil current at opening (+/-30 uA)
   * - S5
     - switch 1's NMOS, its gate driven from vdd, opens above V_C of about +0.7 V at 1.62 V
     - serious
     - switch 1's NMOS gate driven at V_BAT level
     - ``switch1_swing`` rows on R_SW1, junction forward bias, gate stress and the off switch 2
   * - S6
     - the power-up deck started only through ngspice's transient fallback
     - serious
     - arm inputs tied as the sequencer holds them, the level-shifter latch steered by ``.nodeset``
     - row powerup_no_fallback
   * - S7
     - the V_BAT detector takes 1.8 pJ a cycle at tt and 4.0 pJ at ff for 11 to 17 cycles a window
     - minor
     - a coded start delay (``det_delay``) before the ring runs, as in Choi et al., Section III
     - ``det_clk_cycles_per_event`` in the charge decks
   * - S8
     - nothing in the charge decks would show a simulation that creates energy
     - minor
     - energy balance printed by every charge deck, and one rerun at a five times smaller step
     - rows energy_balance_4u and energy_balance_2u, the step note in the design notes

Review of the changed plan
--------------------------

The plan as changed by S1 to S8 (switch 1's gate at V_BAT level, the junction as its capacitance,
the reference-biased ring at about 20 MHz with a coded start delay) was read by one reviewer that
had no part in it and saw only the specification and the plan. The cases were worked by hand
arithmetic and a few small ngspice runs of single devices and of a three-stage test ring.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - a window shorter than the start delay (the first event after the field stops, 115 uA peak at 3.0 V, a 276 ns window against a 420 ns delay) ends at the first clock edge with 81 to 133 uA reversed, and the tank then triggers itself from the battery, about 220 nA
     - serious
     - the delay code is 2 (about 250 ns) at every power, below the 374 ns at which the reverse current's swing reaches the deep arm level at ff (78 uA to arm, 78 uA to rearm)
     - ``idle`` at every corner with the delay code of 2 uW (row battery_drain_idle); the same run with the 4 uW settings at ff, once outside CI, drew 1.3 nA with no event after the field stopped
   * - E2
     - a full det_clk period of lateness plus the 75 ns path and a 10 mV detector offset at 300 ohm give 85 uA reversed at 3.0 V, 26 pJ an event and a 193 mV swing
     - serious
     - none in the circuit yet. The nominal lateness is measured, and the offset cases are listed
     - rows coil_current_at_open and coil_current_reversed at 2 and 4 uW (+/-30 uA, every corner); the idle and return cases with a 10 mV late detector were run by hand (design notes), and the coil current at opening with that offset is listed in signoff/pending
   * - E3
     - in a stall (reset held, power-up or vdd loss with the field present) the tank rings to about +/-2.4 V at 4 uW, and switch 1's NMOS gate at 3.0 V then sees 5.4 V
     - serious
     - switch 1 is held open while ``vdd_ok`` is low, and the supply monitor reads ``rst_n``, so with vdd absent or in reset the tank cannot ring up (F2 below)
     - ``stall`` at every corner (row stall_gate_stress), vdd absent and the sequencer in reset
   * - E4
     - a ring with only its pull-downs starved swings its nodes only about 1 V below V_BAT, so a plain inverter gives no ``det_clk`` at ss or ff
     - serious
     - none needed. Each starved stage drives a restoring inverter, so every stage and the buffer swing rail to rail. The plan now says so
     - ring_start (first edge must reach 90% of V_BAT), ring_osc rows at every corner
   * - E5
     - the plan said R_SW1 at most 60 ohm over +/-1 V, which a 150 um NMOS misses at ss (about 66 ohm at +1 V), and the PMOS is off over the whole swing while its gate is charged every event
     - minor
     - the plan's text now states the rows (60 ohm for abs(V_C) up to 0.3 V, 500 ohm to +/-1 V). The PMOS stays small (20 um)
     - switch1_swing rows rsw1_near_zero and rsw1_swing

Review of the stall guard and the start-delay change
----------------------------------------------------

The plan as changed for the stall (switch 1 held open while ``vdd_ok`` is low), the shorter
closing delay of switch 2 and the reworked start delay was read by one reviewer that had no part
in it and saw only the specification and the changed plan. The cases were worked by hand
arithmetic and small ngspice runs of switch 1, the tank and the kit's bipolar devices, with
switch 1 sized by the reviewer (the plan gives no sizes). No project bench was run for them.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - after the field stops, a window shorter than the start delay ends late with the coil current reversed, and with the plan's 100 ns budget from ``done`` to switch 2 open and a 150 mV deep arm level the swing left rearms the tank at ss and 3.0 V with delay code 2 (379 ns in all), for N up to 4, about 0.13 to 0.28 uA from the battery
     - serious
     - none in the circuit. The measured path from ``done`` to switch 2 open is 3.5 to 6.4 ns and the deep arm level 159 to 214 mV (model bench block runs), which put the threshold for N = 1 at about 330 ns at ff and 3.0 V and 440 ns at ss and 3.0 V, against 221 + 25 and 279 + 25 ns with code 2. Codes 3 to 7 are outside the datasheet's operating conditions
     - ``idle`` at every corner (row battery_drain_idle, no event after the field stops); the field stopped at several phases of a build-up is not run
   * - F2
     - with vdd present and the sequencer in reset, the 4 uW field rings the tank to 2.17 V at ff, 0 C and 3.0 V, and switch 1's NMOS gate then sees 5.17 V; a bound on the time in reset holds only at typical
     - serious
     - the supply monitor reads ``rst_n``, so ``vdd_ok`` is low in reset and switch 1 is held open as with vdd absent
     - ``stall`` at every corner, reset case (row stall_gate_stress)
   * - F3
     - the first window after a reset release with a rung-up tank lasts 2.17 to 2.29 us and the charge timer ends it with 0.25 to 0.28 mA left
     - minor
     - removed by the fix of F2, the tank builds up from rest after reset
     - as F2
   * - F4
     - the drain junctions that carry the coil current after a vdd loss are emitters of the wells' vertical bipolar devices, so about 94% of it goes to the substrate through switch 2's PNP, and switch 1's NPN draws from the battery whenever ``lx`` is a junction drop below ``vc`` with switch 1 open
     - minor
     - the plan's text now says so. The drawn switches are ringed by well and substrate taps, and the one-off pulse at a vdd loss is accepted
     - ``powerup`` vdd-loss case (battery charge, ``lx`` below ``vc``); no deck measures the substrate current


Review of the landed receiver
-----------------------------

The receiver as landed (corners, drawn power core, model, flow and datasheet) was rerun in a clean
clone and its whole-receiver runs were read event by event. Four cases were found.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - on a fresh clone ``make receiver``, the main command, stops at once because ``signoff sim`` finds no ``build/layout/switch1.gds``
     - serious
     - the target builds the layout of the drawn blocks first
     - ``make receiver`` in a fresh clone with an empty HOME (closing run of this work)
   * - V2
     - the sweep chose N alone and the codes were set by hand, so 4 uW ran at zero-crossing code 4 and left 90 to 108 mV on V_C at the switch
     - minor
     - ``make sweep`` searches the zero-crossing and ring codes with N, and the charge rows run at the table's settings
     - ``make sweep`` records; charge_1u, charge_2u and charge_4u at the table's settings
   * - V3
     - the charge benches read efficiency 1.7 to 2.2 points low, because the first event, built up before the field's level control took hold, was counted by its charging and not its build-up
     - minor
     - the window runs from the end of the first charging to the end of the eleventh, so each event is counted with its own build-up
     - charge_4u, charge_2u and charge_1u
   * - V4
     - the plots were drawn by two hand-written ImageMagick plotters
     - minor
     - one matplotlib helper, ``tools/plots.py``, draws every plot, and CI installs matplotlib
     - ``tests/test_sweep.py`` and ``tests/test_efficiency_vs_power.py`` draw through it

Review of the tracker and energy plan
-------------------------------------

The plan for automatic settings and for less energy an event was read by one reviewer that had no
part in it, by hand arithmetic and a linear tank iteration with no field.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - a start delay set from V_N cannot be both safe and short, because one reading spans a factor of 2 in P_IN, +/-10% of level error and the whole V_BAT range, and a delay that leaves 2.5 cycles makes the battery sustain events after a field lost early in a build-up
     - serious
     - the delay is to follow the previous event's own det_clk count less two, only while the trough passes the previous level, and to return to code 2 after a first-evaluation ``done`` or a time-out
     - not built yet: the start delay stays at code 2 until the work on energy an event
   * - T2
     - with N rising or falling one step a search, a step from 1 to 4 uW leaves N = 9 to 6 at 4 uW, whose charging times (1.24 to 1.63 us at 2.25 V) meet the charge timer
     - serious
     - N falls by as many steps as the reading asks, rises by one at most, and falls by one at once after a time-out
     - ``tracker_check`` at every corner, the 1 to 4 uW step (row tracker_step_timeouts)
   * - T3
     - the table's own operating points sit within 10% of a level, so N could swap between two values every few events
     - serious
     - each N holds over two readings centred on its own V_N, and the generator checks the table for reversals
     - ``make sweep`` (the generator's check); ``tracker_check`` (row tracker_reversals)
   * - T4
     - about 40 cells of tracker logic leak 85 to 100 nW at ff and 70 C, which takes 1 uW below zero net energy at ff
     - serious
     - about ten always-on flip-flops, the look-up powered only at its decisions, the peak detector enabled for one cycle an event, and the tracker's energy budgeted at ff and 70 C
     - not built yet: the tracker's circuits and logic come in later work, whose automatic-mode runs print the tracker's energy
   * - T5
     - ``auto`` raised at count 6 with the pins at 9 and the tracker at 5 misses an equality compare and skips the event
     - minor
     - N and the codes are taken once an event at the return, and the sequencer fires at count >= N
     - sequencer bench, cases of N lowered and raised in mid-count (rows sequencer_bench_failures and sequencer_bench_checks)

Review of the automatic settings plan
-------------------------------------

The plan of the automatic settings, as first written in the Architecture chapter, was read by one
reviewer that had no part in it and saw only the specification and that plan. The cases were
worked by hand and with a small linear tank model of the reviewer's own, which put V_N within 4% of
the plan's figures. No circuit or project bench was run for them. The plan was then changed as the
fix column says, and the model's first cut of the rule, built to the first plan, showed the same
fault as A1 (efficiency 7.7 to 17.5 points short at 1 uW).

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - at a fixed P_IN, V_N hardly moves with N (0.28 V at N = 4 and 0.37 V at N = 9 at 1 uW), so levels a factor 2 in P_IN apart with two-level bands give N = 9 at 1 uW and N = 5 at 2 uW the same band, and N settles by its history: from reset at 1 uW it holds at N = 5, 6.4 to 7.5 points below the table's setting
     - serious
     - levels a factor sqrt(2) in P_IN apart (0.25 V x 2^(k/4)), two neighbours within +/-3% of their ratio, and each reading aimed at the settings-table row nearest the field it implies at its N, with that row's codes where its N holds. Not met yet: the efficiency row reads down to -3.5 points and N still moves between 4 and 5 from reset at 2.8 uW (four tables in the design notes)
     - ``tracker_check`` at every corner with the levels at -10%, 0 and +10% (rows tracker_efficiency and tracker_settle_reset); the generator's check with each level moved on its own
   * - A2
     - a tracker of about 100 cells leaks about 210 nW at ff and 70 C, 21% of P_IN at 1 uW, with ``auto`` high or low, against the 6% budget
     - serious
     - only N, the reading and the search's state are always on, the look-up and the rule are powered at their decision, and the tracker's synthesised leakage joins the 1.8 V budget
     - not built yet: the tracker's logic comes in later work, whose automatic-mode runs print its energy
   * - A3
     - the table gives bands and codes only to the N of its powers, while a time-out or a rise can put N on any value from 1 to 15, where a code of 0 would starve the comparator
     - serious
     - the table has a row, with codes and a band, for every N from 1 to 15
     - the generated table (``model/rigtank_table.svh``), and every N the ``tracker_check`` runs pass through
   * - A4
     - the tracker has no input that marks the (N-1)-th counted edge, and an enable taken from ``arm_deep`` alone stays on when the N-th edge never comes, nine times the planned average current
     - minor
     - the tracker takes ``arm_deep``, and the peak detector is enabled from ``arm_deep`` rising to the next rising crossing of V_C, armed or not
     - the model's peak detector; the circuit's enable comes in later work
   * - A5
     - raising ``auto`` can finish a search begun earlier at another power, and move N away from the table's choice
     - minor
     - when ``auto`` rises the tracker takes N from the pins and starts a new search
     - the model's rule
   * - A6
     - the first plan's levels 6 and 7 (1.2 and 1.7 V) are never reached in operation, while the troughs that occur (0.28 to 0.6 V) fall on three levels
     - minor
     - the finer levels of A1, 0.250 to 0.841 V
     - as A1
   * - A7
     - the Arming section put the trough before the counted edge at about 260 mV, while the tracker section and the model give 0.37 to 0.46 V, and after a step down to 1 uW the tracker passes N = 4 with a 0.28 V trough, 12% above the deep arm level's top
     - minor
     - the Arming section now gives the troughs at the table's settings and at N = 4 and 1 uW. An event whose trough misses the deep level runs N + 1 cycles, which the sweep's check refuses for every chosen setting, and the tracker corrects it at its next search
     - ``make sweep`` (exactly N cycles an event at every chosen setting); ``tracker_check`` after the step down

Review of the hold bands
------------------------

The Automatic settings section, as changed for the fifth table (hold bands from rise and fall
fields, entry codes searched at their fields), was read by one reviewer that had no part in it and
saw only the specification and that section. The cases were worked by hand and with a linear tank
model of the reviewer's own (V_N within 5% of the section's figures), with bands the reviewer
derived from the section's rule, so the counts below are the reviewer's estimates unless the last
column names a run. Nothing was changed in the rule for these findings in this work.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - a step from 4 to 1 uW that lands after the first bit of a search gives a mixed reading inside N = 4's band, and rising one N a search then takes 17 to 20 events to settle; from reset at the 0.7 uW field the climb from N = 5 is as slow
     - serious
     - proposed: a rise that goes at once to the lowest N that holds the strongest field the reading allows. Not taken, because T2 keeps rises to one a search and the rule in logic follows the model. In the model the step back to 1 uW settles in 12 events at every corner and level case, and reset at 0.7 uW takes 15 to 30 events (the generator's check), so the weak end stays open
     - ``tracker_check`` (settle_step_down_events 12); the generator's check at 0.7 uW, not a row
   * - B2
     - after a step from 1 to 4 uW, N stays at 8 or 9 for up to five events, with a trough of about 1.06 V and a window of about 1.5 us at 2.25 V, near the charge timer's minimum
     - serious
     - proposed: compare each trough with a high level and fall at once. Not taken: the model's step shows no time-out and every window ended by ``done`` at every corner and level case, and the transistor check of the step comes with the circuits
     - ``tracker_check`` (step_timeouts 0, windows_not_done 0); the automatic-mode bench on transistors is not built
   * - B3
     - the time-out's cause and what follows a repeated one are not stated, and a time-out near the top of a band could send N back and forth
     - serious
     - the section now defines a time-out as the charge timer ending a window that ``done`` did not end, and shows that N - 1 holds the field it falls in (rise field of N at least 1.12 times the fall field of N - 1)
     - ``tracker_check`` (reversals 0, counted with time-outs)
   * - B4
     - "the tracker settles on exactly the table's setting" cannot hold at every power, because the margin that keeps N + 1 at its strongest field moves the thresholds by a level at some pairs
     - serious
     - the claim now holds only where the tracker settles on the table's N at the table's power. In the model it settles at N = 8 at 1 uW (the table's N is 7) and at N = 7 or 8 at 1.4 uW with the levels at 0 or +10% (the table's N is 6)
     - ``tracker_check`` efficiency row, in ``signoff/pending``
   * - B5
     - the codes drive the blocks through each event, so a look-up powered only at its decision needs about eight more always-on flip-flops, about 30 cells in all against the 26 the 6% budget leaves at ff and 70 C
     - serious
     - open for the tracker's logic: the codes are combinational from N and the reading, and the leakage of the synthesised look-up is to be taken into the budget
     - not built
   * - B6
     - the bound V_BAT / L (T_clk + decision + opening) is 30.5 uA at ff and 3.0 V with ring code 8, over the +/-30 uA that the search holds
     - minor
     - none: the bound is the worst clock phase, the search refuses every setting whose events leave more than 30 uA in the model, and the charge benches read -7.6 to -24.5 uA
     - ``make sweep``; the charge benches' coil current at opening
   * - B7
     - the error model differs between the section, the generator and the check: the check moves the levels together only, neighbours may drift by 3% each, and the comparator's 10 mV offset (3.4% of the lowest level) is in neither
     - minor
     - open: the generator's check moves each level by up to 3% on its own, and the offset is not modelled
     - the generator's check (``make sweep``)
   * - B8
     - after a change of N, the codes are looked up with the reading taken at the old N until the next search ends; N = 0 on the pins; a reset with ``auto`` low; no settling check at 0.7 and 5.6 uW
     - minor
     - the stale reading is open (its codes serve three events). N from the pins is clamped to 1 to 15. Reset returns the tracker's own N, which only ``auto`` high selects. The generator's check runs 0.7 and 5.6 uW
     - the model's rule; the generator's check

Faults found after sign-off
---------------------------

These faults were found in the signed-off design by runs and reading, not by a review of the plan.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - V_BAT detector offset at ff and 3.0 V: the latch fired after the preamplifier collapsed, samples past +400 mV
     - serious
     - latch fired by weak reset devices against strong pmos
     - row vbat_detector_offset_corners, every corner
   * - E2
     - documents omitted the 1 pF on ``lx`` that the figures need, bounded ``lx`` at V_BAT + 0.1 V (0.12 V seen), and had ``iref`` sunk
     - minor
     - datasheet and architecture corrected
     - receiver decks' pad capacitance
