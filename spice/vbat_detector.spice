.subckt vbat_detector lx vbat clk en done vdd vss

* clock and enable
xclkn clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkp clkb clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp enb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier
* input pair 32 x 2 um each (64 um2) holds the pair's mismatch near 1.4 mV rms, wide so it runs near weak inversion
xinl dl lx tail vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4 ad=3.48 as=5.80 pd=25.16 ps=41.90
xinb db vbat tail vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4 ad=3.48 as=5.80 pd=25.16 ps=41.90
* tail sized with the latch below, so that dl and db reach the latch's firing level in about 10 ns
xtail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds the tail at vbat while disabled, where it would otherwise float and charge through the pair
xidle tail en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprel dl clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpreb db clk vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* regenerative latch
* out_low rises when lx is below vbat, out_high when it is above
* The pair's gates sit at vbat and its tail about 1.3 V below, so dl and db keep their gain only
* while they stay a few hundred mV above the tail, and then fall onto it together. The latch
* must fire before that at every vbat. Weak reset devices against strong latch pmos set the
* firing level, which rises with vbat as the pmos current does.
* latch pmos at about 1.5 V of overdrive, so their mismatch moves the latch current little
xltail top clkb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlph out_high out_low top vbat sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlpl out_low out_high top vbat sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlnh out_high out_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnl out_low out_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset devices a third of the pmos W/L, long for matching
xrsh out_high dl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=4.2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xrsl out_low db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=4.2 ad=0.406 as=0.406 pd=3.38 ps=3.38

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
