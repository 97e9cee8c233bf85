.subckt rigtank_core lx vc vbat vdd vss iref zc arm_deep charge done timeout_lv sw2_on_lv
+ zcd_code0 zcd_code1 zcd_code2 zcd_code3 osc_code0 osc_code1 osc_code2 osc_code3
+ delay_code0 delay_code1 delay_code2 rst_n

* power path
xswitch1 lx vc g1n g1p vbat vss switch1
xswitch2 lx vbat g2a g2b vss switch2
xdriver charge timeout vdd_ok g1n g1p g2a g2b sw2_on sw2_on_lv vdd vbat vss switch_driver
* The monitor reads rst_n, which is low whenever vdd is, so that in reset as with vdd absent
* both switches stay open and the field cannot ring the tank up.
xmonitor rst_n vbat vdd_ok vss supply_monitor

* resonance control
xzero vc arm_deep zcd_code0 zcd_code1 zcd_code2 zcd_code3 iref zc vdd vss zero_cross

* charging control
xring sw2_on delay_code0 delay_code1 delay_code2 osc_code0 osc_code1 osc_code2 osc_code3 iref det_clk vdd vbat vss ring_osc
xdetector lx vbat det_clk sw2_on done vdd vss vbat_detector
xtimer sw2_on timeout timeout_lv vdd vbat vss charge_timer

* switch 1's p-well to deep n-well junction, about 0.15 pF at 2.5 V reverse bias
* The kit's pw2dn diode carries rs = 0.9 nohm, whose near-singular inner node gives or takes
* tank energy with the time step. Its capacitance stands in here, and its leakage of a few pA
* is left out.
cjunction_vc vc vbat 150f

* switch 1's deep n-well to substrate, as drawn
* Magic extracts no device for this junction, so it stands here and not in the cell.
xdsub_switch1 vss vbat sky130_fd_pr__model__parasitic__diode_ps2dn area=311 perim=82

* estimated wire loads until the core is drawn
cwire_g1n g1n vss 20f
cwire_g1p g1p vss 20f
cwire_g2a g2a vss 15f
cwire_g2b g2b vss 15f
cwire_sw2_on sw2_on vss 15f
cwire_det_clk det_clk vss 8f
cwire_timeout timeout vss 5f
cwire_vdd_ok vdd_ok vss 5f
cwire_rst_n rst_n vss 5f
cwire_lx lx vss 50f
cwire_vc vc vss 30f

.ends
