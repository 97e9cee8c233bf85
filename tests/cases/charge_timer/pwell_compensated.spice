.subckt charge_timer start timeout timeout_lv vdd vbat vss

* start inverter
xsn startb start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp startb start vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timing network
xchg rtop startb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1 rtop r1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=1000
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=1000
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=1000
xr6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=1000
xr7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=1000
xr8 r7 ramp vss sky130_fd_pr__res_high_po_0p35 l=1000
* gate capacitance in inversion, away from the res and cap corners of the kit
xcg1 vbat ramp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcg2 vbat ramp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrst ramp startb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference near a third of vbat
* Half of the upper leg is p-well resistor, whose wider corner spread and larger temperature
* coefficient lower the trip point where the timing resistor is high or hot.
xdsw dtop startb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpw dtop d1 vbat sky130_fd_pr__res_iso_pw w=2.65 l=1701
xd2 d1 ref vss sky130_fd_pr__res_high_po_0p35 l=2700
xd3 ref vss vss sky130_fd_pr__res_high_po_0p35 l=2700

* comparator
* the tail is a long switch, its current is not critical
xtail1 tail1 startb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtail2 tail2 startb tail1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtail3 tail startb tail2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin1 mirror ramp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 cmp ref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld1 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2 cmp mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr cmp startb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn trip cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp trip cmp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
xb1n fired trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p fired trip vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2n firedb fired vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2p firedb fired vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3n timeout firedb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3p timeout firedb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* level-down to vdd
* thick devices because the gate swings to vbat, the pfet is off whenever firedb is high
xlvn timeout_lv firedb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlvp timeout_lv firedb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwramp ramp vss 2f
cwref ref vss 2f
cwcmp cmp vss 1f
cwtrip trip vss 1f
cwout timeout vss 2f
cwlv timeout_lv vss 2f
.ends charge_timer
