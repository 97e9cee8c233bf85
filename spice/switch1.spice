.subckt switch1 lx vc g1n g1p vbat vss

* nmos in deep n-well, p-well on vc, gate at vbat
* Kept at 150 um although 60 ohm would do near zero. Each ohm costs about 0.6 pJ in a 65 us
* build-up at 60 mV of field, more than the 0.35 pF gate costs an event from the battery.
xna lx g1n vc vc sky130_fd_pr__nfet_g5v0d10v5 w=75 l=0.5 nf=15 ad=24 as=24 pd=12 ps=12  ; 18 ohm for both halves at vbat 2.5 V, 57 ohm at V_C +1 V, ss
xnb lx g1n vc vc sky130_fd_pr__nfet_g5v0d10v5 w=75 l=0.5 nf=15 ad=24 as=24 pd=12 ps=12

* pmos for vc above 1 V in a stall, its n-well on vbat
xp lx g1p vc vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=7.5 as=7.5 pd=5 ps=5  ; off below vc 1 V, so kept small

.ends switch1
