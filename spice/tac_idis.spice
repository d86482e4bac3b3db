* TAC discharge source
* Diffusion: ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29).
.subckt tac_idis vdd vss ndis vcasn rng dis cap rep

* discharge units, 125 nA each
* two 2.4/13.5 devices in series act as one 2.4/27 device of 65 um2, since one kit device stops at L = 20 um
XMU1A m1 ndis s1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMU1B s1 ndis vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMU2A m2 ndis s2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMU2B s2 ndis vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMU3A m3 ndis s3 vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMU3B s3 ndis vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMU4A m4 ndis s4 vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMU4B s4 ndis vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=13.5 ad=0.7 as=0.7 pd=5.38 ps=5.38

* cascodes
* wide and in weak inversion, so each needs only about 0.1 V across it
XMK1 k1 vcasn m1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 k2 vcasn m2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3 k3 vcasn m3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK4 k4 vcasn m4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* range switches
* Range 1 dumps three units to vdd above their cascodes. The unit gates never move, so a range
* change does not disturb ndis, whose 0.5 uA would need microseconds to recharge three unit gates.
* Unit 1 has an always-on switch of the same size, so all four see the same drop.
* Small switches suffice at 125 nA and add little capacitance above the cascodes; the inverter is minimum size.
XMI1 rng_b rng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2 rng_b rng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 dout vdd k1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS2 dout rng_b k2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS3 dout rng_b k3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS4 dout rng_b k4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP2 vdd rng_b k2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP3 vdd rng_b k3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP4 vdd rng_b k4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* steering pair
* dis_b is made here, so one side always conducts, also while the control is still in reset
* minimum-size inverter, it drives one small gate
XMI3 dis_b dis vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI4 dis_b dis vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dis takes the current from the capacitor, dis_b from the replica, so the units never switch off
* minimum-length 1 um switches drop microvolts at 0.5 uA and add little charge to the capacitor
XMSC cap dis dout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR rep dis_b dout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tac_idis
