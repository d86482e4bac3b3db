TAC input-referred timing noise, range 0, from .noise
.include ../spice/tac_core.spice
* ngspice has no periodic noise analysis, so each source is taken at its own
* operating point and the post script integrates it over its window. The
* capacitor node is held mid-ramp by the bench through a noiseless current sense.

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias dc 8u ac 1
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* charge and discharge paths into a held capacitor node, source in the replica
Vrng rng 0 0
Vchg chg 0 0
Vchgb chg_b 0 {vdd}
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Vdis dis 0 0
Vrst rstcap 0 0
Vsense cap held 0
Vheld held 0 dc 0.75 ac 0
Hsense sense 0 Vsense 1

* comparator with its reference on the replica, as in the channel
Vinp cinp 0 dc 0.5 ac 0
Xcomp vdd 0 nbias cinp rep trip tac_comp

.control
set wr_singlescale
set wr_vecnames
echo "* noise bench parameters" > noise.par

* replica level and capacitance
op
let supply = v(vdd)
set supply_volts = $&supply
let replica = v(rep)
set replica_volts = $&replica
alter vheld ac = 1
alter ib ac = 0
ac lin 1 1e6 1e6
let capacitance = mag(i(vsense))/(2*pi*1e6)
echo "capacitance = $&capacitance" >> noise.par
let held_level = $replica_volts + 0.4e-12/capacitance
echo "replica $replica_volts V, capacitor held at $&held_level V"
alter vheld dc = $&held_level
alter vheld ac = 0
alter ib ac = 1

* charge current and its noise
alter vchg dc = $supply_volts
alter vchgb dc = 0
op
let ichg = i(vsense)
echo "charge_current = $&ichg" >> noise.par
noise v(sense) ib dec 20 100 10G
setplot noise2
let density = onoise_spectrum
wrdata noise_charge.dat density

* discharge current and its noise
alter vchg dc = 0
alter vchgb dc = $supply_volts
alter vdis dc = $supply_volts
op
let idis = -i(vsense)
let replica = v(rep)
set replica_volts = $&replica
echo "discharge_current = $&idis" >> noise.par
noise v(sense) ib dec 20 100 10G
setplot noise4
let density = onoise_spectrum
wrdata noise_discharge.dat density

* comparator first stage with the replica's own noise, density and gain
alter vinp dc = $replica_volts
noise v(xcomp.o1) vinp dec 20 100 10G
setplot noise6
let density = onoise_spectrum
wrdata noise_comp.dat density
alter ib ac = 0
alter vinp ac = 1
ac dec 20 100 10G
let gain = mag(v(xcomp.o1))
wrdata noise_comp_gain.dat gain
.endc
.end
