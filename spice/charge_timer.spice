.subckt charge_timer start timeout timeout_lv vdd vbat vss

* start inverter
xsn startb start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp startb start vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timing network
xchg rtop startb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 8 x 800 um of high_po, about 6.5 Mohm, sets the time with the capacitor
xr1 rtop r1 vss sky130_fd_pr__res_high_po_0p35 l=800
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=800
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=800
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=800
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=800
xr6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=800
xr7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=800
xr8 r7 ramp vss sky130_fd_pr__res_high_po_0p35 l=800
* 8.2 x 8.2 um mim, about 135 fF, in parallel with about 150 fF of the resistor's own capacitance
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
* reset empties the capacitor in a few nanoseconds
xrst ramp startb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip at vbat less a pfet threshold
* The trip point moves against the RC corner (low at ss, high at ff), which halves the spread.
* strong pfet against a long weak nfet puts the trip point near vbat - |vtp|
xtp trip ramp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn trip ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
* long first stage limits crowbar current on the slow trip edge
xb1n fired trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p fired trip vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
cwtrip trip vss 1f
cwout timeout vss 2f
cwlv timeout_lv vss 2f
.ends charge_timer
