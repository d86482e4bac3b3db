TAC charge source start-up after a supply ramp
.include ../spice/tac_core.spice
* The capacitor is held at mid-ramp by the bench, so its source current is the
* charge current.

* supply ramp, 1 us
Vdd vdd 0 pwl(0 0 100n 0 1.1u {vdd})
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* range 0, source steered into the capacitor
Rrng vdd_rng rng 1k
Vrng vdd_rng 0 0
Rchg vdd chg 1k
Rchgb chg_b 0 1k
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Rdis dis 0 1k
Rrst rstcap 0 1k
Xcomp vdd 0 nbias cap rep trip tac_comp
Vcap cap 0 0.75

.save v(vdd) i(vcap)
.tran 1n 5u

.control
run
let ichg = i(vcap)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd ichg
.endc
.end
