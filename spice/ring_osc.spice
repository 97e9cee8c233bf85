.subckt ring_osc_stage in out foot_bias head_bias en_n code0 code1 code2 code3 vbat vss
* starved pull-up, one fixed header
xhead head head_bias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 nf=4 ad=0.974 as=0.974 pd=9.04 ps=9.04
xp ramp in head vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn ramp in foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* restoring inverter, so that the next starved stage always sees a sharp edge. With
* both of its devices driven to the rails a starved stage ramps at I/C, whereas two
* starved stages in a row sat at mid-rail at ff, where both devices were strongly on.
* long devices limit its crowbar while the ramp passes mid-rail
xrestore_p out ramp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrestore_n out ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrest ramp en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* starved pull-down, five units always on and a binary bank on the code
* every unit is a 0.84 um finger like the diode's, because narrower fingers have a higher threshold
* and would not mirror the diode's current
xbase foot foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 nf=5 ad=1.218 as=1.218 pd=11.3 ps=11.3
xunit0 bank0 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xunit1 bank1 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 nf=2 ad=0.487 as=0.487 pd=4.52 ps=4.52
xunit2 bank2 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 nf=4 ad=0.974 as=0.974 pd=9.04 ps=9.04
xunit3 bank3 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.72 l=0.5 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08
* thick switches, since foot floats toward vbat through an off stage
xswitch0 foot code0 bank0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswitch1 foot code1 bank1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 nf=2 ad=0.487 as=0.487 pd=4.52 ps=4.52
xswitch2 foot code2 bank2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 nf=4 ad=0.974 as=0.974 pd=9.04 ps=9.04
xswitch3 foot code3 bank3 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.72 l=0.5 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08
.ends ring_osc_stage

.subckt ring_osc en delay0 delay1 delay2 code0 code1 code2 code3 iref clk vdd vbat vss

* enable
xenp en_n en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenn en_n en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* foot bias, about 0.18 uA through the resistor while enabled
xbias_on bias_top en_n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_r bias_top foot_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=1380
xbias_diode foot_bias foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50.4 l=0.5 nf=60 ad=14.6 as=14.6 pd=135.6 ps=135.6
xbias_off foot_bias en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the enable edge kicks the bias node near its final value, because the resistor alone
* would take more than 100 ns to charge the diode and the five banks
xkick en foot_bias sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* header bias, a pfet diode fed by 2.5 times a stage's foot bank, so that every
* header carries the same current as the foot below it at any code
xhead_feed head_bias foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 nf=12 ad=3.045 as=3.045 pd=27.96 ps=27.96
xhead_unit0 head_bank0 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5 nf=2 ad=0.609 as=0.609 pd=5.36 ps=5.36
xhead_unit1 head_bank1 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 nf=5 ad=1.218 as=1.218 pd=11.3 ps=11.3
xhead_unit2 head_bank2 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 nf=10 ad=2.436 as=2.436 pd=22.6 ps=22.6
xhead_unit3 head_bank3 foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16.8 l=0.5 nf=20 ad=4.872 as=4.872 pd=45.2 ps=45.2
xhead_switch0 head_bias code0 head_bank0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5 nf=2 ad=0.609 as=0.609 pd=5.36 ps=5.36
xhead_switch1 head_bias code1 head_bank1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 nf=5 ad=1.218 as=1.218 pd=11.3 ps=11.3
xhead_switch2 head_bias code2 head_bank2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 nf=10 ad=2.436 as=2.436 pd=22.6 ps=22.6
xhead_switch3 head_bias code3 head_bank3 vss sky130_fd_pr__nfet_g5v0d10v5 w=16.8 l=0.5 nf=20 ad=4.872 as=4.872 pd=45.2 ps=45.2
xhead_diode head_bias head_bias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=0.5 nf=10 ad=2.44 as=2.44 pd=22.6 ps=22.6
xhead_off head_bias en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhead_kick en_n head_bias sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* ring, a nand and three non-inverting starved stages, seven inversions
xnand_head nand_head head_bias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 nf=4 ad=0.974 as=0.974 pd=9.04 ps=9.04
xnand_p1 stage0 en nand_head vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_p2 stage0 stage3 nand_head vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_n1 stage0 stage3 nand_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_n2 nand_mid en nand_foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_base nand_foot foot_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.72 l=0.5 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08
xstage1 stage0 stage1 foot_bias head_bias en_n code0 code1 code2 code3 vbat vss ring_osc_stage
xstage2 stage1 stage2 foot_bias head_bias en_n code0 code1 code2 code3 vbat vss ring_osc_stage
xstage3 stage2 stage3 foot_bias head_bias en_n code0 code1 code2 code3 vbat vss ring_osc_stage

* rest state while disabled, because every header and foot is off then and the
* ramps would float into the restoring inverters' crowbar
xrest0 stage0 en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer, three inversions so that clk is low while disabled
xbuf1p buf1 stage3 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf1n buf1 stage3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf2p buf2 buf1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf2n buf2 buf1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf3p clk buf2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbuf3n clk buf2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads
cwire_bias foot_bias vss 10f
cwire_head head_bias vss 10f
cwire_stage0 stage0 vss 2f
cwire_stage1 stage1 vss 2f
cwire_stage2 stage2 vss 2f
cwire_stage3 stage3 vss 2f
.ends ring_osc
