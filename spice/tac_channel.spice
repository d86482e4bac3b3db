* TAC channel
* Estimated wire loads on the nets between blocks are plain capacitors.
.include tac_core.spice
.include tac_ctrl.spice

.subckt tac_channel vdd vss ibias clk trig rng rst_n code0 code1 code2 code3 code4 code5 code6 code7 valid
Xbias vdd vss ibias pbias vxref nbias ndis vcasn tac_bias
Xcore vdd vss pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Xcomp vdd vss nbias cap rep trip tac_comp
Xwin vdd vss trig clk arm rst_req rst_n chg chg_b rstcap stop tac_window
Xctrl vdd vss clk rst_n rng stop trip dis arm rst_req code0 code1 code2 code3 code4 code5 code6 code7 valid tac_ctrl

* wire loads
Cw1 chg vss 10f
Cw2 chg_b vss 10f
Cw3 rstcap vss 5f
Cw4 dis vss 5f
Cw6 stop vss 3f
Cw7 trip vss 3f
Cw8 arm vss 3f
Cw9 rst_req vss 3f
Cw10 pbias vss 20f
Cw11 ndis vss 5f
Cw12 vcasn vss 5f
Cw13 vxref vss 5f
Cw14 nbias vss 5f
.ends tac_channel
