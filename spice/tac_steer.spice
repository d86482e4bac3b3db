* TAC steering pair and replica load
* Diffusion: ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29).
.subckt tac_steer vdd vss src chg chg_b cap rep

* steering pair
* hvt at L = 0.3 keeps |Vth| above the ramp top at every corner, so the on switch stays saturated and
* src sits flat at 1.24 to 1.33 V, above the capacitor. A switch in triode lets src follow the ramp,
* and charging src then takes charge current late in the ramp. The overlap capacitance on cap changes
* with the ramp, so the pair is no wider than 20 um.
XMSC cap gcap src vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSR rep grep src vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* low-crossing drivers
* strong pull-down, weak pull-up, so both switches are briefly on at each edge and src never floats
XDC1 gcap chg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC2 gcap chg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDR1 grep chg_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR2 grep chg_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica load
* lvt diode, W/L = 300, 0.50 V at 64 uA at ss_cold, which keeps the ramp top under the switches' |Vth|,
* and 0.35 V at 16 uA at ff_hot, above the discharge stack's floor; the long channel gives the lowest
* level for its area
XMR rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58
.ends tac_steer
