TAC regulated-cascode loop stability
.include ../spice/tac_core.spice
* Middlebrook's double injection at the loop-break pins of tac_core (vgc_amp to
* vgc). The bench holds the capacitor at the corner's own replica level and at
* the top of its full-scale ramp, 800 fC over the capacitance it measures.

.param range_select=0

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* charge path, steered by the bench into the replica or the held capacitor
Vrng rng 0 {range_select*vdd}
Vchg chg 0 0
Vchgb chg_b 0 {vdd}
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep amp gate tac_core
Vdis dis 0 0
Vrst rstcap 0 0
Vcap cap 0 dc 0 ac 0

* loop break
Vinj gate amp dc 0 ac 0
Iinj 0 gate dc 0 ac 0

.control
let margins = vector(4)
let replicas = vector(2)
let index = 0
let case = 0
op
let supply = v(vdd)
set supply_volts = $&supply
foreach range 0 1
  alterparam range_select = $range
  reset

  * replica level with the source parked in it
  alter vchg dc = 0
  alter vchgb dc = $supply_volts
  op
  let replica = v(rep)
  set replica_volts = $&replica
  let replicas[$range] = replica

  * capacitance at the replica level
  alter vcap dc = $replica_volts
  alter vcap ac = 1
  ac lin 1 1e6 1e6
  let capacitance = mag(i(vcap))/(2*pi*1e6)
  set capacitance_farads = $&capacitance
  alter vcap ac = 0

  * source steered into the capacitor, held at the replica and at the ramp top
  alter vchg dc = $supply_volts
  alter vchgb dc = 0
  let case = 0
  while case < 2
    let level = $replica_volts + case*800e-15/$capacitance_farads
    set level_volts = $&level
    alter vcap dc = $level_volts

    * voltage injection
    alter vinj ac = 1
    alter iinj ac = 0
    ac dec 20 1k 10G
    let tv = -v(amp)/v(gate)
    set voltage_plot = $curplot

    * current injection
    alter vinj ac = 0
    alter iinj ac = 1
    ac dec 20 1k 10G
    let ti = i(vinj)/(1 - i(vinj))

    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_at find loop_phase at=unity
    let margin = 180 + phase_at
    let margins[index] = margin
    echo "case range $range capacitor $level_volts V (replica $replica_volts V, $capacitance_farads F): unity $&unity Hz, margin $&margin deg"
    let index = index + 1
    let case = case + 1
  end
end
let pm_deg = vecmin(margins)
let replica_r0_v = replicas[0]
let replica_r1_v = replicas[1]
print pm_deg replica_r0_v replica_r1_v
.endc
.end
