* TAC integration capacitor and reset switch
.subckt tac_cap vss cap rep rstcap

* 1.6 pF in four MIM units
* top plate (c0) on cap, so the bottom plate's parasitic sits on vss
XC1 cap vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC2 cap vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC3 cap vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC4 cap vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* reset switch
* small, so its charge injection stays under 1 fC; tau with the replica near 3 ns
XMRST cap rstcap rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tac_cap
