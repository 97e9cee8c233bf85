rigtank receiver, coil to battery through the core and the sequencer

.param emf_amplitude = 0.065
.param emf_stop = 1
.param n_reso = 3
.param zcd_code = 8
.param osc_code = 8
.param delay_code = 0
.param t_stop = 200u
.param t_max_step = 100n
.param coil_inductance = 7.2m
.param coil_resistance = 44.4
.param tank_capacitance = 1.4n
.param pad_capacitance = 1p
.param battery_resistance = 10
.param reference_current = 10n
.param power_target = 0
.param level_gain = 0
.param level_start = 1

* field with a level control, held through each build-up
* The level follows the energy received so far against power_target, because P_IN is rough in
* the amplitude. The coil current left by each event moves the next build-up by several percent.
* The energy is sampled while charge is high, so the field keeps one amplitude through each
* build-up as a coupled field would. A level that moved within the build-up took power away late
* in it, where it is stored with the least loss, and read efficiency low.
breceived 0 received i = (time > {level_start} ? v(emf) * i(vfield) - {power_target} : 0)
creceived received 0 1p
rreceived received 0 1t
breceived_copy received_copy 0 v = v(received)
shold received_copy held charge 0 level_hold
.model level_hold sw vt = {vdd / 2} vh = 0.1 ron = 1k roff = 1e15
chold held 0 1p
bemf field 0 v = {emf_amplitude} * min(1.2, max(0.8, 1 - {level_gain} * v(held)))
+ * sin(2 * pi * 50k * time) * (time < {emf_stop} ? 1 : 0)
vfield field emf 0

* coil, tank and pads
lcoil emf coil {coil_inductance}
rcoil coil lx {coil_resistance}
ctank vc 0 {tank_capacitance}
cpad_lx lx 0 {pad_capacitance}
cpad_vc vc 0 {pad_capacitance}

* battery, supply and reference
vbattery battery 0 {vbat}
rbattery battery vbat {battery_resistance}
vsupply vdd 0 {vdd}
ireference iref 0 {reference_current}

* code pins
.param zcd_bit0 = {zcd_code - 2 * floor(zcd_code / 2)}
.param zcd_bit1 = {floor(zcd_code / 2) - 2 * floor(zcd_code / 4)}
.param zcd_bit2 = {floor(zcd_code / 4) - 2 * floor(zcd_code / 8)}
.param zcd_bit3 = {floor(zcd_code / 8) - 2 * floor(zcd_code / 16)}
.param osc_bit0 = {osc_code - 2 * floor(osc_code / 2)}
.param osc_bit1 = {floor(osc_code / 2) - 2 * floor(osc_code / 4)}
.param osc_bit2 = {floor(osc_code / 4) - 2 * floor(osc_code / 8)}
.param osc_bit3 = {floor(osc_code / 8) - 2 * floor(osc_code / 16)}
.param delay_bit0 = {delay_code - 2 * floor(delay_code / 2)}
.param delay_bit1 = {floor(delay_code / 2) - 2 * floor(delay_code / 4)}
.param delay_bit2 = {floor(delay_code / 4) - 2 * floor(delay_code / 8)}
.param n_bit0 = {n_reso - 2 * floor(n_reso / 2)}
.param n_bit1 = {floor(n_reso / 2) - 2 * floor(n_reso / 4)}
.param n_bit2 = {floor(n_reso / 4) - 2 * floor(n_reso / 8)}
.param n_bit3 = {floor(n_reso / 8) - 2 * floor(n_reso / 16)}
vzcd0 zcd_code0 0 {vdd * zcd_bit0}
vzcd1 zcd_code1 0 {vdd * zcd_bit1}
vzcd2 zcd_code2 0 {vdd * zcd_bit2}
vzcd3 zcd_code3 0 {vdd * zcd_bit3}
vosc0 osc_code0 0 {vdd * osc_bit0}
vosc1 osc_code1 0 {vdd * osc_bit1}
vosc2 osc_code2 0 {vdd * osc_bit2}
vosc3 osc_code3 0 {vdd * osc_bit3}
vdelay0 delay_code0 0 {vdd * delay_bit0}
vdelay1 delay_code1 0 {vdd * delay_bit1}
vdelay2 delay_code2 0 {vdd * delay_bit2}
vn0 n_reso0 0 {vdd * n_bit0}
vn1 n_reso1 0 {vdd * n_bit1}
vn2 n_reso2 0 {vdd * n_bit2}
vn3 n_reso3 0 {vdd * n_bit3}
vreset reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
rreset reset_source rst_n 3k

xcore lx vc vbat vdd 0 iref zc arm_deep charge done timeout_lv sw2_on_lv
+ zcd_code0 zcd_code1 zcd_code2 zcd_code3 osc_code0 osc_code1 osc_code2 osc_code3
+ delay_code0 delay_code1 delay_code2 rst_n rigtank_core

* sequencer in Icarus, vector bits most significant first
* the bridges stand for its input pins and output drivers
ainputs [n_reso3 n_reso2 n_reso1 n_reso0 sw2_on_lv timeout_lv done zc rst_n]
+ [d_n3 d_n2 d_n1 d_n0 d_sw2_on d_timeout d_done d_zc d_rst_n] sequencer_in
.model sequencer_in adc_bridge in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 100p fall_delay = 100p
asequencer [d_n3 d_n2 d_n1 d_n0 d_sw2_on d_timeout d_done d_zc d_rst_n] [d_arm_deep d_charge] sequencer
.model sequencer d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/sequencer/rigtank_sequencer_cosim.vvp"] delay = 1n
aoutputs [d_arm_deep d_charge] [arm_deep_ideal charge_ideal] sequencer_out
.model sequencer_out dac_bridge out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n
rcharge charge_ideal charge 3k
rarm_deep arm_deep_ideal arm_deep 3k

* pin capacitance of the sequencer's cells
cpin_zc zc 0 3f
cpin_done done 0 2f
cpin_timeout timeout_lv 0 2f
cpin_sw2_on sw2_on_lv 0 2f

.save v(vc) v(lx) v(vbat) v(emf) v(iref) i(vbattery) i(vsupply) i(lcoil) v(charge) v(zc) v(done)
+ v(timeout_lv) v(xcore.g1n) v(xcore.g2a) v(xcore.sw2_on) v(xcore.det_clk) v(arm_deep)

* KLU reads the same energies as Sparse 1.3 here (0.004% over three events) in 16% less time.
* It is set in this deck alone, because it took the zero-crossing bench from seconds to many
* minutes on one ramp. chgtol of 1e-15 in place of the configuration's 1e-16 read the same
* energies within 0.03% and switch times within 1 ns (ff, three events at 4 uW) with 29% fewer
* time points, and 3e-15 the same battery energy within 0.05% and windows within 0.5 ns (tt, three
* events at 4 uW) with 21% fewer again. The false decisions that chgtol guards against came at the
* default 1e-14.
.option klu chgtol=3e-15
.tran 2n {t_stop} 0 {t_max_step}

.control
set num_threads = 1
run
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata receiver.dat v(vc) v(lx) v(vbat) v(emf) v(iref) i(vbattery) i(vsupply) i(lcoil) v(charge) v(zc) v(done) v(timeout_lv) v(xcore.g1n) v(xcore.g2a) v(xcore.sw2_on) v(xcore.det_clk) v(arm_deep)
.endc

.end
