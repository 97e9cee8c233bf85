.subckt switch2 lx vbat g2a g2b vss

* battery side
xa mid g2a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=16 as=16 pd=8 ps=8  ; 180 ohm each at vsg 2.5 V

* coil side, drain on lx
xb lx g2b mid vbat sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=16 as=16 pd=8 ps=8  ; matches xa

.ends switch2
