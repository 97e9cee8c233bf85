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
                                           osc_code[3:0]
```

The architecture, the ports and the budgets are in [doc/architecture.rst](doc/architecture.rst),
the design review of the plan in [doc/design_review.rst](doc/design_review.rst) and each design
failure met so far in [doc/design_notes.rst](doc/design_notes.rst).

## Results

Every figure below is from the schematic (no layout is drawn yet), printed by `signoff run
signoff/rigtank.toml` on this commit. The charge benches set N = 3 at 4 and 2 uW (zero-crossing
code 4 and 8) and N = 4 at 1 uW (code 2), with ring code 2.

| row | limit | tt 27 C 1.80 V | ss 0 C 1.62 V | ff 70 C 1.98 V |
|---|---|---|---|---|
| battery energy, 10 events at 4 uW (charge_4u) | > 0 pJ | 1448 pJ | no figure (P_IN 8.1% off) | 870 pJ |
| efficiency at 4 uW (charge_4u) | >= 30% | 53.9% | no figure (P_IN 8.1% off) | 24.3% (missed) |
| 1.8 V supply current at 4 uW (charge_4u) | <= 300 nA | 148 nA | | |
| net energy, 10 events at 2 uW, V_BAT 2.5 V (charge_2u) | > 0 pJ | 395 pJ | 522 pJ | 153 pJ |
| abs(V_C) at the switch, 2 uW (charge_2u) | <= 80 mV | 38 mV | no figure (P_IN 4.0% off) | no figure (P_IN 2.1% off) |
| battery drain with no field, 70 C, 3.0 V (idle) | <= 10 nA | 1.5 nA | 1.0 nA | 3.3 nA |
| V_BAT detector offset, mean +/- 3 sigma, 30 samples (vdet_offset) | +/-10 mV | -7.3 to +8.4 mV | | |
| battery charge at power-up, attach and vdd loss (powerup) | <= 100 pC | 5.3 pC | 4.5 pC | 10.3 pC |
| ring start to the first full clock edge (ring_start) | <= 100 ns | 14.5 ns | 62.7 ns | 4.2 ns |
| sequencer bench (sequencer_bench) | 0 failures, >= 100 checks | 0 of 299 | | |

"No figure" means that the P_IN calibration did not bring the ten-event input power within 2% of
its target in four passes, so that run fails. Each row that is not met is listed, with its reason,
in `signoff/pending`, together with every part that is not built yet: the model, the sequencer's
reset test and flow, the layout and the datasheet.

## Commands

The whole receiver at 4 uW, typical corner, printing its figures:

    make receiver

The tests, as CI runs them (build, unit tests of the measurement code, then the whole sign-off):

    bash .ci/run

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with
NumPy and pytest, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool.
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
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
