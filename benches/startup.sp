TAC charge and discharge source start-up after a supply ramp
.include ../spice/tac_core.spice
.include ../spice/tac_bias.spice
.include ../spice/tac_comp.spice
* The capacitor is held at the corner's own mid-ramp level, the replica plus
* 400 fC over the capacitance the deck measures. One run steers the charge
* source into it and a second the discharge source, so its current is the
* current of that source as the channel uses it.

.param charging=1

* supply ramp, 1 us
* The dc values give the operating point at the full supply, with both sources
* parked in the replica, that sets the held level before the transients.
Vdd vdd 0 dc {vdd} pwl(0 0 100n 0 1.1u {vdd})
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* range 0, one source steered into the capacitor as the supply rises
Rrng vdd_rng rng 1k
Vrng vdd_rng 0 0
Vchg chg_drive 0 dc 0 pwl(0 0 100n 0 1.1u {charging*vdd})
Rchg chg_drive chg 1k
Vchgb chgb_drive 0 dc {vdd} pwl(0 0 100n 0 1.1u {(1 - charging)*vdd})
Rchgb chgb_drive chg_b 1k
Vdis dis_drive 0 dc 0 pwl(0 0 100n 0 1.1u {(1 - charging)*vdd})
Rdis dis_drive dis 1k
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Rrst rstcap 0 1k
Xcomp vdd 0 nbias cap rep trip tac_comp
Vcap cap 0 dc 0 ac 0

* start-up switch copy
* The drawn bias generator's devices are renumbered by extraction, so the switch's current is read
* from a kit device of XMA's size with its gate and drain held at the block's own timer and cz. The
* source that holds the copy's drain also carries its drain junction's leakage, 0.54 pA at tt on the
* schematic, where the switch's own drain-current probe read 0.00002 pA.
Btimer timer_copy 0 V = v(xbias.timer)
Bcz cz_held 0 V = v(xbias.cz)
Vaid cz_copy cz_held 0
XMA_copy cz_copy timer_copy vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(vdd) v(rep) i(vcap) i(vaid) v(vxref) v(vcasn)

.control
set wr_singlescale
set wr_vecnames

* replica level and capacitance
op
let replica = v(rep)
set replica_volts = $&replica
alter vcap dc = $replica_volts
alter vcap ac = 1
ac lin 1 1e6 1e6
let capacitance = mag(i(vcap))/(2*pi*1e6)
let level = $replica_volts + 400e-15/capacitance
set level_volts = $&level
echo "replica $replica_volts V, capacitor held at $level_volts V"

* charge source
alter vcap dc = $level_volts
alter vcap ac = 0
tran 1n 5u
let ichg = i(vcap)
let vxref_level = v(vxref)
let vcasn_level = v(vcasn)
wrdata startup.dat vdd ichg vxref_level vcasn_level

* discharge source, with the current of the bias start-up switch into its node
alterparam charging = 0
reset
alter vcap dc = $level_volts
tran 1n 10u
let idis = -i(vcap)
let aid = i(vaid)
wrdata startup_discharge.dat vdd idis aid
.endc
.end
