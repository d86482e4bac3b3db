* TAC discharge source
* Diffusion: ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29).
.subckt tac_idis vdd vss ndis vcasn rng dis cap rep

* discharge units, 125 nA each
* Four 4.8/13.5 devices in series act as one 4.8/54 device of 259 um2, since one kit device stops at
* L = 20 um. The area is set by matching, because the 4:1 range ratio rests on these units alone.
XMU1A m1 ndis u1a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU1B u1a ndis u1b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU1C u1b ndis u1c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU1D u1c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU2A m2 ndis u2a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU2B u2a ndis u2b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU2C u2b ndis u2c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU2D u2c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU3A m3 ndis u3a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU3B u3a ndis u3b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU3C u3b ndis u3c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU3D u3c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU4A m4 ndis u4a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU4B u4a ndis u4b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU4C u4b ndis u4c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMU4D u4c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18

* cascodes
* weak inversion at W/L = 0.5, so each needs about 0.1 V; 2 um long for the gain that keeps the unit
* drains within a few mV over the ramp. Narrow, because their drains are the largest part of dout,
* which is charged from the capacitor at every ramp start.
XMK1 dout vcasn m1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 dout gk m2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 dout gk m3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 dout gk m4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range switches
* Range 1 grounds the gates of cascodes 2 to 4 and dumps their units to vdd through cascodes of their
* own, so every unit drain stays put in both ranges and the capacitance on dout does not change with
* the range. The unit gates and drains never move, so a range change does not disturb ndis, whose
* 0.5 uA needs microseconds to recover from a kick on sixteen unit gates.
XMI1 rng_b rng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2 rng_b rng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switches, static between range changes; 1 um long, since the off one leaks from vcasn
XMG1 vcasn rng_b gk vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG2 gk rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dump cascodes, the size of the cascodes above, so the unit drains sit at the same level
XMJ2 j2 vcasn m2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ3 j3 vcasn m3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ4 j4 vcasn m4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* In range 0 the dump switches hold their gates 0.2 V under their sources, so they leak femtoamperes;
* 1 um long against DIBL with vdd on the drain.
XMD2 vdd rng j2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 vdd rng j3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 vdd rng j4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering pair
* dis_b is made here, so one side always conducts, also while the control is still in reset
* minimum-size inverter, it drives one small gate
XMI3 dis_b dis vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI4 dis_b dis vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dis takes the current from the capacitor, dis_b from the replica, so the units never switch off
* minimum size, because their sources add to dout. Near the ramp top at ss_cold XMSC saturates and
* holds dout near 0.7 V, which the cascodes under it do not notice.
XMSC cap dis dout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSR rep dis_b dout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tac_idis
