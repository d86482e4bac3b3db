TAC regulated-cascode loop stability
.include ../spice/tac_core.spice
* Middlebrook's double injection at the loop-break pins of tac_core (vgc_amp to
* vgc). The capacitor is held at the bottom or top of the ramp by the bench.

.param range_select=0
.param cap_level=0.53

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* charge path steered into the capacitor
Vrng rng 0 {range_select*vdd}
Vchg chg 0 {vdd}
Vchgb chg_b 0 0
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep amp gate tac_core
Vdis dis 0 0
Vrst rstcap 0 0
Vcap cap 0 {cap_level}

* loop break
Vinj gate amp dc 0 ac 0
Iinj 0 gate dc 0 ac 0

.control
let margins = vector(4)
let index = 0
foreach range 0 1
  foreach level 0.45 1.05
    alterparam range_select = $range
    alterparam cap_level = $level
    reset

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
    echo "case range $range cap $level: unity $&unity Hz, margin $&margin deg"
    let index = index + 1
  end
end
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end
