.subckt vbat_detector lx vbat clk en done vdd vss

* clock and enable
xclkn clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkp clkb clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp enb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier
* input pair 16 x 2 um each (32 um2) holds the pair's mismatch near 2 mV rms, wide so it runs near weak inversion
xinl dl lx tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=1.74 as=2.90 pd=13.16 ps=21.90
xinb db vbat tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=1.74 as=2.90 pd=13.16 ps=21.90
* long tail gives a few microamps, so the preamplifier integrates long enough to hide the latch's mismatch
xtail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds the tail at vbat while disabled, where it would otherwise float and charge through the pair
xidle tail en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprel dl clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpreb db clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* regenerative latch
* out_low rises when lx is below vbat, out_high when it is above
* latch and reset devices 1 x 1 um, so their mismatch is small once divided by the preamplifier gain
xltail top clkb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlph out_high out_low top vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpl out_low out_high top vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnh out_high out_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnl out_low out_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsh out_high dl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsl out_low db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch, reset while en is low
* out_high drives an unused gate pair that mirrors the set input's load
xdumn dummy out_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump dummy out_high vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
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

.ends vbat_detector
