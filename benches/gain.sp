TAC charge to discharge current ratio
.include ../spice/tac_core.spice
* The capacitor is held 0.375 V above the corner's own replica level, the level
* at 1.5 clock periods. The charge source is steered into it for one window and
* the discharge source for a later one, with both parked between them, so the
* post script takes each current against the parked current just before it.

.param range_select=0
.param parked=200n
.param charge=300n
.param edge=1n
.csparam parked={parked}
.csparam edge={edge}

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* steering windows, 1 ns edges
Vrng rng 0 {range_select*vdd}
Vchg chg 0 pwl(0 0 {parked} 0 {parked + edge} {vdd} {parked + charge} {vdd} {parked + charge + edge} 0)
Vchgb chg_b 0 pwl(0 {vdd} {parked} {vdd} {parked + edge} 0 {parked + charge} 0 {parked + charge + edge} {vdd})
Vdis dis 0 pwl(0 0 {2*parked + charge} 0 {2*parked + charge + edge} {vdd})
Vrst rstcap 0 0
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Cw4 dis 0 5f
Cw11 ndis 0 5f
Cw12 vcasn 0 5f
Vcap cap 0 dc 0

.save v(rep) v(chg) v(dis) i(vcap)

.control
set wr_singlescale
set wr_vecnames

* windows of each range; the range-1 currents are four times smaller
let charge_times = vector(2)
let charge_times[0] = 300n
let charge_times[1] = 600n
let discharge_times = vector(2)
let discharge_times[0] = 1.5u
let discharge_times[1] = 3u

* The range and the windows change by altering their sources, so the netlist
* is read and expanded once; the three sources are rebuilt for each range with
* the same shape as above, from the parameters parked and edge
let supply = @vdd[dc]

foreach range 0 1
  let charge_time = charge_times[$range]
  let discharge_time = discharge_times[$range]
  let stop_time = 2*parked + charge_time + discharge_time
  let rng_level = $range*supply
  alter vrng dc = $&rng_level
  let chg_on = parked + edge
  let chg_end = parked + charge_time
  let chg_off = chg_end + edge
  let dis_start = 2*parked + charge_time
  let dis_on = dis_start + edge
  alter @vchg[pwl] = [ 0 0 $&parked 0 $&chg_on $&supply $&chg_end $&supply $&chg_off 0 ]
  alter @vchgb[pwl] = [ 0 $&supply $&parked $&supply $&chg_on 0 $&chg_end 0 $&chg_off $&supply ]
  alter @vdis[pwl] = [ 0 0 $&dis_start 0 $&dis_on $&supply ]

  * replica level with both sources parked
  alter vcap dc = 0
  op
  let replica = v(rep)
  let level = replica + 0.375
  echo "range $range: replica $&replica V, capacitor held at $&level V"
  alter vcap dc = $&level

  * both windows
  tran 1n $&stop_time 0 5n
  let icap = i(vcap)
  wrdata gain_r{$range}.dat chg dis icap
  destroy all
end
.endc
.end
