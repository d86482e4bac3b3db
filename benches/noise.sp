TAC input-referred timing noise, range 0, from .noise
.include ../spice/tac_core.spice
* ngspice has no periodic noise analysis, so each source is taken at its own
* operating point and the post script integrates it over its window. The
* capacitor node is held by the bench through a noiseless current sense.

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias dc 8u ac 1
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* charge and discharge paths into a held capacitor node
Vrng rng 0 0
Vchg chg 0 {vdd}
Vchgb chg_b 0 0
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Vdis dis 0 0
Vrst rstcap 0 0
Vsense cap held 0
Vheld held 0 0.75
Hsense sense 0 Vsense 1

* comparator at balance, inputs at the replica level
Vinn cinn 0 0.53
Vinp cinp 0 dc 0.53 ac 1
Xcomp vdd 0 nbias cinp cinn trip tac_comp

.control
set wr_singlescale
set wr_vecnames
echo "* noise bench parameters" > noise.par

* charge current and its noise
op
let supply = v(vdd)
set supply_volts = $&supply
let ichg = i(vsense)
echo "charge_current = $&ichg" >> noise.par
noise v(sense) ib dec 20 100 10G
setplot noise1
let density = onoise_spectrum
wrdata noise_charge.dat density

* discharge current and its noise
alter vchg dc = 0
alter vchgb dc = $supply_volts
alter vdis dc = $supply_volts
op
let idis = -i(vsense)
echo "discharge_current = $&idis" >> noise.par
noise v(sense) ib dec 20 100 10G
setplot noise3
let density = onoise_spectrum
wrdata noise_discharge.dat density

* comparator first stage, density and gain
noise v(xcomp.o1) vinp dec 20 100 10G
setplot noise5
let density = onoise_spectrum
wrdata noise_comp.dat density
alter ib ac = 0
ac dec 20 100 10G
let gain = mag(v(xcomp.o1))
wrdata noise_comp_gain.dat gain

* capacitance
alter vheld ac = 1
alter vinp ac = 0
ac lin 1 1e6 1e6
let capacitance = mag(i(vsense))/(2*pi*1e6)
echo "capacitance = $&capacitance" >> noise.par
.endc
.end
