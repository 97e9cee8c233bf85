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

RESULTS_TABLE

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
