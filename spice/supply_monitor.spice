.subckt supply_monitor sense vbat vdd_ok vss

* sense high, above a thick and a thin nmos threshold
xsn1 absent sense tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2  ; wide, threshold near 1.2 V
xsn2 tail tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; thin oxide, tail stays below sense

* sense low, below vbat less two pmos thresholds
* The diode-connected pmos keeps the pull-up off at sense 1.98 V and vbat 3.0 V.
xsp2 top top vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
xsp1 absent sense top vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04

* hold absent, which sets the rising threshold
xkp keep ok_raw vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04  ; weakest the kit bins, two in series
xkq absent ok_raw keep vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* read absent at power-up
xcu absent vbat sky130_fd_pr__cap_mim_m3_1 w=5 l=4  ; 40 fF, twice the node's own
xcd ok_raw vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output
xip ok_raw absent vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
xin ok_raw absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
xbp ok_b ok_raw vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xbn ok_b ok_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
xop vdd_ok ok_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
xon vdd_ok ok_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.88 ps=2.88

* estimated wire load
cw_ok vdd_ok vss 5f

.ends supply_monitor
