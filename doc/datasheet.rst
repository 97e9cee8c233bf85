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
     - -0.4 V to V_BAT + 0.1 V
     - switched end of the receiver coil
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
     - bias reference current, sunk by the IP
   * - ``rst_n``
     - input
     - 0 or vdd
     - clears the sequencer and returns it to resonance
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
about 1.2 V the supply monitor holds switch 2 open.

``zc`` and ``done`` are events, never clocks. The sequencer has no clock.
