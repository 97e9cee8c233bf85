.subckt vbat_detector lx vbat clk en done vdd vss

* clock and enable
xclkn clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkp clkb clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp enb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier
* input pair 16 x 2 um each (32 um2) holds the pair's mismatch near 2 mV rms, wide so it runs near weak inversion
xinl dl lx tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=1.74 as=2.90 pd=13.16 ps=21.90
xinb db vbat tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=1.74 as=2.90 pd=13.16 ps=21.90
* long tail gives a few microamps, so the preamplifier integrates long enough to hide the latch's mismatch
* its gate is on en and a small switch does the clocking, to keep the long gate off the clock
xtail tail en tailsw vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtailclk tailsw clk foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfoot foot go vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprel dl clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpreb db clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The tail is pulled to vbat while en is low. Left floating, it charges through the pair with a
* current that falls only as 1/t, about 2.4 nA at tt 0.9 us after en falls and 1 nA 1.5 us later.
xidle tail en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* regenerative latch
* out_low rises when lx is below vbat, out_high when it is above
* latch and reset devices 1 x 1 um, so their mismatch is small once divided by the preamplifier gain
xltail top clkb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlph out_high out_low top vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpl out_low out_high top vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnh out_high out_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnl out_low out_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* each reset device has its own footers, because a shared source node joins the outputs once go is low
xrsh out_high dl reset_high vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsl out_low db reset_low vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsgoh reset_high go vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsgol reset_low go vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsclkh reset_high clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsclkl reset_low clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* end of evaluation
* Once the latch has decided, go falls and stops the tail and the reset devices for the rest of the
* clock phase. Otherwise the tail is discharged to ground every cycle and the reset devices fight the latch.
* the pull-downs discharge go into the losing output, so they conduct only once the outputs are apart
xgop1 gop out_high vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgop2 go out_low gop vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgonh go out_high out_low vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgonl go out_low out_high vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set-reset latch, reset while en is low
* gate-only dummies on out_high match the set input's load without a node that switches
xdumn vss out_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump vbat out_high vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsqp1 sq1 enb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsqp2 q qb sq1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsqn1 q enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsqn2 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbp1 sb1 out_low vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsbp2 qb q sb1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsbn1 qb out_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbn2 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level-down to vdd
* thick devices because the gate swings to vbat, the pfet is off whenever qb is high
xdonen done qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdonep done qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwclk clk vss 2f
cwdl dl vss 1f
cwdb db vss 1f
cwoh out_high vss 1f
cwol out_low vss 1f
cwgo go vss 1f
cwdone done vss 2f
.ends vbat_detector
