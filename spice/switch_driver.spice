.subckt switch_driver charge timeout vdd_ok g1n g1p g2a g2b sw2_on sw2_on_lv vdd vbat vss

xshift charge request request_b vdd vbat vss level_shifter

* stop on timeout or vdd loss
xtp timeout_b timeout vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xtn timeout_b timeout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04

* go low when switch 2 is wanted
xgp1 go request vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xgp2 go timeout_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xgp3 go vdd_ok vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xgn1 go request go1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; series of three
xgn2 go1 timeout_b go2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; series of three
xgn3 go2 vdd_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; series of three
xwp want go vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xwn want go vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04

* switch 1 off request, released only once both gates of switch 2 are high
* vdd_ok holds switch 1 open while vdd is absent. A closed switch 1 with no sequencer lets the
* field ring the tank up to about +/-2.4 V, which puts 5.4 V on the gate at vbat 3.0 V.
xqp1 open1 go vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; first edge of each event
xqp2 open1 g2a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xqp3 open1 g2b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xqp4 open1 vdd_ok vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xqn1 open1 go open1a vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; series of four
xqn2 open1a g2a open1b vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; series of four
xqn3 open1b g2b open1c vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; series of four
xqn4 open1c vdd_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; series of four

* switch 1 pmos gate
xbp open1_b open1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xbn open1_b open1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpp g1p open1_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2  ; pmos of switch 1 off in 2 ns
xpn g1p open1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=1.8 as=1.8 pd=7.2 ps=7.2  ; closes switch 1, not critical

* switch 1 nmos gate, at vbat level
* From vbat the gate keeps switch 1 on over V_C of +/-1 V, which a vdd-level gate did not at
* 1.62 V, and sees at most vbat + 1 V.
xdp close1 open1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdn close1 open1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; off in idle, long against leakage
xep close1_b close1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2  ; fast rise opens switch 1
xen close1_b close1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xfp g1n close1_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2  ; 0.35 pF of switch 1 gate
xfn g1n close1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2  ; opens switch 1, off in idle with vbat across it

* switch 1 off, seen from vdd
* g1n_b is driven from vdd on purpose, so that switch 2 can be held on only while vdd is present
* (see xrw). Thick devices, because g1n reaches vbat.
xsp g1n_b g1n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; its rise lets switch 2 close
xsn g1n_b g1n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  ; trips near 0.8 V, where switch 1 is off

* switch 2 request
xrp1 close2_b want vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2  ; charges the delay capacitor in 1 ns
xrp2 close2_b g1p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrn1 close2_b g1n_b stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; gate at vdd level, loses to xrw below about 0.7 V
xrn2 stack1 g1p stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2  ; not the limiting device
* Closing is held back a few ns so that lx has started to climb toward vbat on the coil
* current when switch 2 closes. The narrow device and the capacitor set that delay, and
* opening stays fast.
xrn3 stack2 want vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  ; sets the closing delay
xrc close2_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Switch 2 can be held on only while g1n_b is driven from vdd. This long pmos
* releases it within tens of ns if vdd collapses, and costs under 0.5 pJ an event.
xrw close2_b g1n_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04  ; weak, about 1 uA with vdd gone

* switch 2 gates, driven alike
xhp close2 close2_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2  ; drives four 4 um gates
xhn close2 close2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xap g2a close2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; opens switch 2 in 2 ns
xan g2a close2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; closes switch 2 in 2 ns
xcp g2b close2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; opens switch 2 in 2 ns
xcn g2b close2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; closes switch 2 in 2 ns

* state of switch 2 at both levels
xop sw2_on g2a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2  ; 30 fF load
xon sw2_on g2a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.88 ps=2.88
xlp sw2_on_lv g2a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xln sw2_on_lv g2a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

.ends switch_driver
