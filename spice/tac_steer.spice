* TAC steering pair and replica load
* Diffusion: ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29).
.subckt tac_steer vdd vss src chg chg_b cap rep

* steering pair
* regular Vth keeps src near 1.0 V, above the ramp top, so the cap never feeds back into src at the end-of-charge crossing
XMSC cap gcap src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSR rep grep src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low-crossing drivers
* strong pull-down, weak pull-up, so both switches are briefly on at each edge and src never floats
XDC1 gcap chg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC2 gcap chg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDR1 grep chg_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR2 grep chg_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica load
* lvt diode, W/L = 150, about 0.5 V at 64 uA
XMR rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.4 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends tac_steer
