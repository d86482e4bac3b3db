* TAC core
* Estimated wire loads on the nets between blocks are plain capacitors.
.subckt tac_core vdd vss pbias vxref nbias vcasn rng chg chg_b dis rstcap cap rep
X1 vdd vss pbias vxref rng src vgc vgc tac_isrc
X2 vdd vss src chg chg_b cap rep tac_steer
X3 vss cap rep rstcap tac_cap
X4 vdd vss nbias vcasn rng dis cap rep tac_idis

* wire loads
Cw1 src vss 10f
Cw2 cap vss 15f
Cw3 rep vss 15f
.ends tac_core
