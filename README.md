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
c88c98d, run by `.ci/run` (48 minutes 50 seconds on 8 cores). Switch 1, switch 2, the switch driver
with its level shifter and the V_BAT detector were simulated from their extracted layouts, and the
zero-crossing detector, ring, charge timer and supply monitor from their schematics, inside a core
whose wiring between blocks is still estimated. The charge benches set N = 3, zero-crossing code 4
at 4 uW and 8 at 2 uW, ring code 8 and detector start delay code 2; at 1 uW N = 4, zero-crossing
code 2 and delay code 1.

| row | limit | tt 27 C 1.80 V | ss 0 C 1.62 V | ff 70 C 1.98 V |
|---|---|---|---|---|
| efficiency at 4 uW (charge_4u) | >= 30% | 57.9% | 62.9% | 42.9% |
| battery energy, 10 events at 4 uW (charge_4u) | > 0 pJ | 1580 pJ | 1656 pJ | 1296 pJ |
| 1.8 V supply current at 4 uW (charge_4u) | <= 300 nA | 159 nA | | |
| net energy, 10 events at 2 uW, V_BAT 2.5 V (charge_2u) | > 0 pJ | 474 pJ | 520 pJ | 327 pJ |
| abs(V_C) at the switch, 2 uW (charge_2u) | <= 80 mV | 52 mV | 55 mV | 45 mV |
| battery drain with no field, 70 C, 3.0 V (idle) | <= 10 nA | 0.80 nA | 0.71 nA | 1.34 nA |
| V_BAT detector offset, mean +/- 3 sigma, 30 samples, extracted (vdet_offset) | +/-10 mV | -7.8 to +9.8 mV | | |
| battery charge at power-up, attach and vdd loss (powerup) | <= 100 pC | 31.4 pC | 27.7 pC | 60.7 pC |
| ring start to the first full clock edge (ring_start) | <= 100 ns | 5.7 ns | 8.1 ns | 3.9 ns |
| det_clk at ring code 8 (ring_osc, the project's row) | 14.4 to 26.8 MHz | 20.5 MHz | 18.6 MHz | 20.5 MHz |
| net energy at 1 uW, stretch (charge_1u) | > 0 pJ | 93 pJ | | |
| efficiency at 4 uW, stretch | >= 50% | 57.9% | | |

The charge runs also print the energy balance (the loss inside the core over the window, 468 to
1016 pJ, positive at every corner; the idle deck prints it over its whole run since this commit,
and on that clean-clone run's idle data it reads positive at all three corners), the coil current left when switch 2 opens (-6.9 to -24.5 uA
against +/-30 uA), no `done` without a detector clock edge, and one calibration pass at every
corner. Once, outside CI, charge_4u at tt ran at a five times smaller step limit, and efficiency
moved by 0.006 points; that run and an idle run with the 4 uW settings at ff (1.3 nA) used the KLU
solver, which is no longer used. Each drawn cell also has its own configuration in `signoff/`,
which passes DRC, LVS and its row on the extracted netlist: switch 2 (on-resistance 357, 405 and
312 ohm at tt, ss and ff), switch 1 (17.6, 18.8 and 16.6 ohm), the switch driver with its level
shifter (close delay 6.2, 9.8 and 4.4 ns against 10 ns) and the V_BAT detector (offset above).

That clean-clone run ended SIGNOFF FAIL on one planted fault. A schematic-only shrink of the
detector's input pair no longer moved the offset row once the detector was simulated from its
layout. The fault now stands in the detector's own configuration, where the layout check catches
it. Every other row that is not met, and every part not built yet, is listed with its reason in
`signoff/pending`, which CI prints first: the model and its row, the sequencer's reset test and
flow, the datasheet, the detector's decision just before its clock edge, the stall gate stress of
switch 1, the detector's energy a cycle, and the cases at the range crossings that miss.

## Commands

The drawn blocks' layouts, written to `build/layout` by `layout/rigtank_core.py`:

    make layout

The whole receiver at 4 uW, typical corner, printing its figures:

    make receiver

The tests, as CI runs them (build, unit tests of the measurement code, the layouts, then every
sign-off configuration):

    bash .ci/run

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Magic,
Netgen, KLayout's Python module under `PYTHON_EXE`, Python 3 with NumPy and pytest, the SKY130 kit
under `PDK_ROOT`, and `signoff`, the project's sign-off tool.
`signoff run signoff/rigtank.toml` runs every bench of the project at the typical, slow and fast
corners and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`, which CI prints first.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `rigtank_core.spice`, which wires them |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `tb/` | the sequencer's self-checking bench |
| `bench/` | ngspice decks, the whole-receiver runner and its measurements |
| `tools/` | the Liberty estimate of the sequencer's energy |
| `layout/` | the klayout.db script that draws switch 1, switch 2, the switch driver and the V_BAT detector |
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/` (with the range-crossing configuration, run by hand), planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the whole receiver and of each drawn block, the locked limits and the pending list |
