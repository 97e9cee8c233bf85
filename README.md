# rigtank

rigtank is a resonant current-mode wireless power receiver and battery charger for an implantable
sensor chip, designed at transistor level on SKY130. The receiver coil and a 1.4 nF capacitor form
a tank that builds up energy from a 50 kHz field over N cycles. At the N-th counted rising zero
crossing of the tank voltage V_C, nearly all of the energy is in the coil current, which is then
dumped straight into the battery for under a microsecond. There is no rectifier and no regulator.
The technique follows Choi et al., "A Resonant Current-Mode Wireless Power Receiver and Battery
Charger With -32 dBm Sensitivity for Implantable Systems", IEEE Journal of Solid-State Circuits,
December 2016.

```
 EMF ~ 50 kHz                                vbat (2.25-3.0 V)
   |                                           |
  L 7.2 mH, 44.4 ohm     lx      +-------------+---+
   +---------------------+------| switch2          |
   |                     |      +------------------+
   |                +----+----+     ^ g2a g2b          +----------------+
   |                | switch1 |     |                  | supply_monitor |--vdd_ok--+
   |                +----+----+  +--+---------------+  +----------------+          |
   |                     | vc    | switch_driver    |<-- timeout -- charge_timer   |
  vss              C 1.4 nF      | level_shifter    |<-------------------------------+
                         |       +--+-----------+---+
                  +------+-----+    ^ charge    | sw2_on
                  | zero_cross |----+--zc------|--------> sequencer (SystemVerilog, d_cosim)
                  +------------+ arm_deep       v                 ^ done, timeout
             zcd_code[3:0], iref          +----------+ det_clk  +---------------+
                                          | ring_osc |--------->| vbat_detector |<-- lx, vbat
                                          +----------+          +---------------+
                                           osc_code[3:0], delay_code[2:0], iref
```

The architecture, the ports and the budgets are in [doc/architecture.rst](doc/architecture.rst),
the design review of the plan in [doc/design_review.rst](doc/design_review.rst) and each design
failure met so far in [doc/design_notes.rst](doc/design_notes.rst).

## Results

Every figure below was printed by `signoff run signoff/rigtank.toml` in a clean clone of commit
cb5bc4d, run by `.ci/run` with an empty HOME (28 minutes 7 seconds on 8 cores, exit 0, verdict
SIGNOFF OPEN with only the rows on the pending list failing). Its run folders add up to about 250
single-core minutes, over the 150 aimed at.
Switch 1, switch 2, the switch driver with its level shifter and the V_BAT detector were
simulated from their extracted layouts, and the zero-crossing detector, ring, charge timer and
supply monitor from their schematics, inside a core whose wiring between blocks is estimated. The
charge benches use the datasheet's settings, chosen by the model's search: N = 4, 5 and 7 at 4, 2
and 1 uW, zero-crossing code 8, 8 and 4, ring code 8 and detector start delay code 2. Each of their
ten events is counted with its own build-up, and the field's level is held through each build-up.
The model row compares the timed real-number model, fed from block runs at the same corner, with
the transistors. The V_BAT detector's offset on its schematic at every corner is the row of its
own configuration, `signoff/vbat_detector_schematic.toml`, from the same run.

| row | limit | tt 27 C 1.80 V | ss 0 C 1.62 V | ff 70 C 1.98 V |
|---|---|---|---|---|
| efficiency at 4 uW (charge_4u) | >= 30% | 52.2% | 57.2% | 40.8% |
| battery energy, 10 events at 4 uW (charge_4u) | > 0 pJ | 1947 pJ | 2063 pJ | 1701 pJ |
| 1.8 V supply current at 4 uW (charge_4u) | <= 300 nA | 195 nA | | |
| net energy, 10 events at 2 uW, V_BAT 2.5 V (charge_2u) | > 0 pJ | 707 pJ | 807 pJ | 507 pJ |
| abs(V_C) at the switch, 2 uW (charge_2u) | <= 80 mV | 61 mV | 63 mV | 52 mV |
| battery drain with no field, 70 C, 3.0 V (idle) | <= 10 nA | 0.81 nA | 0.72 nA | 1.35 nA |
| V_BAT detector offset, mean +/- 3 sigma, 30 samples, extracted (vdet_offset) | +/-10 mV | -4.3 to +6.7 mV | | |
| V_BAT detector offset on the schematic, the same, lx from +400 to -400 mV (vdet_offset_wide) | +/-10 mV | -4.0 to +6.1 mV | -3.9 to +5.4 mV | -4.3 to +8.2 mV |
| battery charge at power-up, attach and vdd loss (powerup) | <= 100 pC | 26.9 to 63.3 pC over the corners | | |
| ring start to the first full clock edge (ring_start) | <= 100 ns | 5.7 ns | 8.1 ns | 3.9 ns |
| model less transistors, efficiency at 4 uW (model) | +/-5 pp | +0.52 pp | +0.74 pp | +0.89 pp |
| sequencer bench, failed checks of 1320 (sequencer_bench) | 0 | 0 | | |
| unknown outputs after reset, Icarus (sequencer_reset) | 0 | 0 | | |
| route violations, stock OpenROAD flow, sequencer and tracker (sequencer_flow) | 0 | 0 | | |
| worst setup and hold slack, slow and fast, 5% derate (sequencer_flow) | >= 0 ns | 2.20 ns and 0.21 ns | | |
| net energy at 1 uW, stretch (charge_1u) | > 0 pJ | 200 pJ | | |
| efficiency at 4 uW, stretch | >= 50% | 52.2% | | |

The project's own rows, from the same run, include the energy balance of each charge run (the
loss inside the core, 739 to 1286 pJ, positive at every corner), the coil current left when
switch 2 opens (-6.2 to -20.0 uA against +/-30 uA), abs(V_C) at the switch at 4 uW (63 to 75 mV,
where it was 90 to 108 mV at the earlier zero-crossing code 4), no `done` without a detector clock
edge, one calibration pass at every corner, switch 1 at most 57 ohm out to +/-1 V of V_C, the
close delay of switch 2 (2.9 to 6.0 ns against 10 ns), the ring at 18.6 to 20.5 MHz, the start
delay at code 7 (662 to 796 ns), the largest gate voltage on `lx` and `vc` in a stall with vdd
absent or in reset (at most 3.06 V against 5 V) and the zero-crossing comparator's offset (-11.7 to
+5.7 mV, 3 sigma of 30 samples, against +/-15 mV). Each drawn cell also has its own configuration
in `signoff/`, which passed DRC, LVS and its row on the extracted netlist in that run: switch 1,
switch 2, the switch driver with its level shifter and the V_BAT detector. Against 1ba999c, the
redrawn V_BAT detector, which fires its latch before the preamplifier's outputs collapse, lowered
the efficiency at 4 uW by 1.2 and 1.4 points at tt and ss and raised it by 0.7 at ff, because it
takes 2.3, 1.6 and 4.2 pJ a clock cycle against 2.0, 1.2 and 4.5. Five planted faults were
caught: a sequencer count off by one, a tracker that raises N by two where its rule raises it by
one, a detector input finger's gate left open in the layout, a detector pair shrunk in the
schematic alone, and switch 2 drawn with four fingers a device, which moves the model's switch 2
resistance.

The tracker's logic (`rtl/rigtank_tracker.sv`, event-driven, 19 flip-flops) passed its bench
against the model's rule with 147756 checks and no failure, and its reset test with no unknown or
wrong output, in the same run. With the sequencer it goes through the flow as one block of 438
cells, nearly all of them the table's look-up, whose leakage (about 499 nW at ff and 70 C, Liberty
estimate) is far over the tracker's budget. The peak detector is not built: no design has met its
levels, current and settling together (design notes). Both stand in `signoff/pending`, and the
automatic mode is not yet part of the receiver.

The automatic settings are settled on the model so far (`tracker_check` in the same run, model
figures with the block parameters of `model/params` and the table of `make sweep` on commit
2d8ef3d). From reset at 1, 1.4, 2, 2.8 and 4 uW the tracker settles within 9 events, after a step
from 1 to 4 uW within 6 and after the step back within 12, with no time-out, no reversal of N and
every window ended by `done`, at every corner with the levels at -10%, 0 and +10%. Efficiency after
settling is not met: -3.4, -1.2 and -2.4 points against the settings table's own at ff, ss and tt,
against -2, at 2.8 uW, whose trough with the levels 10% low reads as the 4 uW one. It stands in
`signoff/pending` with six recorded tables.

One row of the receiver is not met and stands in `signoff/pending` with its best figure: the V_BAT
detector decides with lx up to 1.7, 1.5 and 2.4 mV above vbat (tt, ss, ff) at its deciding clock
edge in two phase cases of four (detector_early_done). Four variants are recorded in the design
notes. The list also holds cases found outside CI that are not mended: the charge timer at the
range crossings of process, supply, temperature and passives (three recorded designs), the coil
current left at opening with a 10 mV late detector, and a race in the zero-crossing detector's
latch at the arm crossing above about 0.55 V, which a looser simulation tolerance turned into an
extra counted edge. CI's core-minutes (about 250 against about 150) are listed there too.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the settings against received power,
from the model's search with the block parameters of `model/params`, and the characteristics over
the corners.

## Commands

The drawn blocks' layouts, written to `build/layout` by `layout/rigtank_core.py`:

    make layout

The whole receiver at 4 uW, typical corner, printing its figures:

    make receiver

The sign-off, every bench at every corner, with its verdict on the last line:

    signoff run signoff/rigtank.toml

The model's block parameters at every corner and at every code the settings search uses, from
block runs of the kit's transistors (written to `model/params`, a few minutes on three cores):

    make params

The settings search: the model's efficiency over N from 1 to 15, the zero-crossing code and the
ring code at P_IN from 0.7 to 5.6 uW, at every corner with a parameter file, the settings table
chosen from it and the tracker's table (written to `doc/sweep` and `model/rigtank_table.svh`,
about 15 minutes on three cores):

    make sweep

The tracker's check on the model at every corner, with its records (written to `doc/tracker`):

    make tracker

The tracker's logic against the model's rule, and its reset test, in Icarus:

    make tracker_bench tracker_reset

The tests, as CI runs them (build, unit tests of the measurement code, the layouts, then every
sign-off configuration):

    bash .ci/run

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Magic,
Netgen, KLayout's Python module under `PYTHON_EXE`, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, Python 3 with NumPy, matplotlib (for every plot) and pytest, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool.
`signoff run signoff/rigtank.toml` runs every bench of the project at the typical, slow and fast
corners and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`, which CI prints first.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `rigtank_core.spice`, which wires them |
| `rtl/` | the sequencer, its d_cosim wrapper, the tracker's logic and the control block that joins the two |
| `model/` | the timed real-number model, the model's sequence rule and the parameter files of each corner |
| `flow/` | the OpenROAD flow script, settings and constraints of the control block (sequencer and tracker) |
| `tb/` | the self-checking benches and reset tests of the sequencer and the tracker |
| `bench/` | ngspice decks, the whole-receiver runner and its measurements |
| `tools/` | the Liberty estimate of the sequencer's energy, the flow's report reader, the sweep and the datasheet's plot |
| `layout/` | the klayout.db script that draws switch 1, switch 2, the switch driver and the V_BAT detector |
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/` (with the range-crossing configuration, run by hand), planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the whole receiver, of each drawn block and of the V_BAT detector's schematic, the locked limits and the pending list |
