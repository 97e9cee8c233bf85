.subckt ring_osc_stage in rest out ramp bias code0 code1 code2 code3 vbat vss

* starved stage, pull-down only
* rest holds the ramp low while the ring is stopped, so no source carries current
xp_in ramp in pull vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_rest pull rest vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_in mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_rest ramp rest vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* current sources above the switch
* the switch sits at the foot, so no large drain node shares its charge with the ramp.
* the bleed keeps mid within 0.1 V of vss while the switch is off. Left to float, mid rose
* to 0.45 V and every closing of the switch pulled the bias down by about 30 mV
xbleed mid bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
* eleven fingers always on and a binary bank of six-finger units, about 20 nA a finger
xbase ramp bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=1 nf=11 ad=3.19 as=3.19 pd=28.38 ps=28.38
xunit0 bank0 bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
xunit1 bank1 bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96
xunit2 bank2 bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92
xunit3 bank3 bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 nf=48 ad=13.92 as=13.92 pd=123.84 ps=123.84
xswitch0 ramp code0 bank0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch1 ramp code1 bank1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch2 ramp code2 bank2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch3 ramp code3 bank3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restoring inverter
* every starved ramp drives one, because two starved stages in a row stalled at mid-rail
* at ff. Long devices limit the crowbar while the ramp passes
xrestore_p out ramp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrestore_n out ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

cwire_ramp ramp vss 2f
.ends ring_osc_stage

.subckt ring_osc en delay0 delay1 delay2 code0 code1 code2 code3 iref clk vdd vbat vss

* foot bias, 20 nA from the reference
* always on, so the first period after enable is a steady one
xfeed_a bias iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_b bias iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the bias through the sources' switching steps
xbias_cap bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* enable inverter
xenp en_n en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenn en_n en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start delay, timing current
* 240 nA mirrored into a local pfet diode, drawn only while en is high.
* the foot is twelve separate copies of the diode, because ngspice bins these models on total
* width: one w=12 nf=12 device falls in another bin and gave 17% more current than the ratio at ss
xdelay_foot0 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot1 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot2 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot3 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot4 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot5 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot6 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot7 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot8 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot9 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot10 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_foot11 delay_sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_on delay_mirror en delay_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay_diode delay_mirror delay_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay_source timer delay_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay_reset timer en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start delay, timing capacitors
* one plate a bit, 1, 2 and 4 units of about 33 fF. Whole plates keep the edge term of the
* MIM corners small. An unselected plate's bottom floats up with the timer and back, so it
* loads the timer by its junction alone
xcap0 timer plate0 sky130_fd_pr__cap_mim_m3_1 w=3.93 l=3.93
xcap1 timer plate1 sky130_fd_pr__cap_mim_m3_1 w=5.61 l=5.61
xcap2 timer plate2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xplate0 plate0 delay0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate1 plate1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate2 plate2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start delay, threshold
* the snap pfet closes a positive feedback loop once the timer passes the trip point,
* so the long inverter conducts only briefly. The pfet has three times the nfet's W/L, so
* the trip point follows both thresholds and moves by under 2% from ss at 0 C to ff at 70 C
xearly_p early timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xearly_n early timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnap timer early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* run, high once the delay is over or at code 0
xrun_p1 run early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_p2 run delay0 run_a vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_p3 run_a delay1 run_b vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_p4 run_b delay2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_n1 run early run_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_n2 run_c delay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_n3 run_c delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_n4 run_c delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrunb_p run_n run vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrunb_n run_n run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* go = en and run, shifted up to vbat
* go is held low by en_n alone while en is low, with or without vdd
xgo_a go_n en go_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgo_b go_mid run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstop_a go en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop_b go run_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgo_p go_n go vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstop_p go go_n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ring, three starved stages and one inverter, seven inversions
* stopped, every ramp is held low. On go the three ramps rise in turn, unstarved, and the
* first clk edge follows within a few ns. The loop is closed from a restored edge,
* because a ramp driving the first stage directly stalled at mid-rail at ff.
* The second and third stages rest on en_n. With vdd lost the bias is gone, and a ramp left
* to its sources floated into the restoring inverters' crowbar, 19 uA from the battery at ss.
xstage0 loop go_n out0 ramp0 bias code0 code1 code2 code3 vbat vss ring_osc_stage
xstage1 out0 en_n out1 ramp1 bias code0 code1 code2 code3 vbat vss ring_osc_stage
xstage2 out1 en_n out2 ramp2 bias code0 code1 code2 code3 vbat vss ring_osc_stage
xloop_p loop out2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xloop_n loop out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer from the middle stage, low while stopped
* clk is high through two of the three starved falls and low through the third, so the
* detector gets about a third of a period to precharge. Taken after the last stage, clk
* was low for 5 ns in 48, and the preamplifier started each decision 80 mV unbalanced
xbuf1p buf1 out1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf1n buf1 out1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf2p buf2 buf1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf2n buf2 buf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf3p clk buf2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbuf3n clk buf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads
cwire_bias bias vss 10f
cwire_timer timer vss 3f
cwire_go go vss 2f
cwire_go_n go_n vss 4f
cwire_out0 out0 vss 2f
cwire_out1 out1 vss 2f
cwire_out2 out2 vss 2f
.ends ring_osc
