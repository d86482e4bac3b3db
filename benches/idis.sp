TAC discharge source held at the replica level
.include ../spice/tac_core.spice
* The capacitor follows the replica (bottom of the ramp, the headroom limit)
* or sits 0.5 V above it (top of the ramp), in both ranges.

.param range_select=0
.param ramp_offset=0

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* source into the replica, discharge into the capacitor
Vrng rng 0 {range_select*vdd}
Vchg chg 0 0
Vchgb chg_b 0 {vdd}
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Vrst rstcap 0 0
Vdis dis 0 {vdd}

* capacitor held at the replica plus an offset
Ehold cap offset rep 0 1
Voffset offset 0 {ramp_offset}

.control
let currents = vector(4)
let index = 0
foreach range 0 1
  foreach offset 0 0.5
    alterparam range_select = $range
    alterparam ramp_offset = $offset
    reset
    op
    let current = -i(voffset)
    let currents[index] = current
    let level = v(rep)
    echo "case range $range offset $offset: replica $&level V, discharge $&current A"
    let index = index + 1
  end
end
let idis_r0_bottom_na = currents[0]*1e9
let idis_r0_top_na = currents[1]*1e9
let idis_r1_bottom_na = currents[2]*1e9
let idis_r1_top_na = currents[3]*1e9
let sag_r0_pct = 100*(currents[1] - currents[0])/currents[1]
let sag_r1_pct = 100*(currents[3] - currents[2])/currents[3]
let ratio_r0_r1 = currents[0]/currents[2]
print idis_r0_bottom_na idis_r0_top_na idis_r1_bottom_na idis_r1_top_na sag_r0_pct sag_r1_pct ratio_r0_r1
.endc
.end
