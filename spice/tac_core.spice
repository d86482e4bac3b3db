* TAC core
.include tac_isrc.spice
.include tac_steer.spice
.include tac_cap.spice
.include tac_idis.spice

* The regulation loop leaves the core on vgc_amp and vgc, which tac_channel joins, so the
* stability bench can break it on the extracted layout too.
.subckt tac_core vdd vss pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc_amp vgc
X1 vdd vss pbias vxref rng src vgc_amp vgc tac_isrc
X2 vdd vss src chg chg_b cap rep tac_steer
X3 vss cap rep rstcap tac_cap
X4 vdd vss ndis vcasn rng dis cap rep tac_idis
.ends tac_core
