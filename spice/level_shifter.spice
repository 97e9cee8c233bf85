.subckt level_shifter in out outb vdd vbat vss

* input inverter
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; one 6 um gate
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs, long enough to leak little with vbat across them
xna outb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.8 as=1.8 pd=12.6 ps=12.6  ; flips the latch from vdd 0.8 V
xnb out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.8 as=1.8 pd=12.6 ps=12.6

* cross-coupled loads, weak so that the pull-downs win near vdd = 1 V
xpa outb out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2  ; minimum, rises in 2 ns
xpb out outb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2

.ends level_shifter
