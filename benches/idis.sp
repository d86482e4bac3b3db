TAC discharge source over the ramp
.include ../spice/tac_core.spice
* The bench holds the capacitor at the replica plus a falling ramp from the
* corner's full-scale level (800 fC over the measured capacitance) down to the
* replica, at the real discharge slope. Each case runs parked and discharging,
* and the difference of the bench currents is what the discharge takes from the
* capacitor. Part of that charges the nodes the steering switch joins to the
* capacitor and comes back by the end of the ramp, so every case also runs at
* twice the slope and the source current is extrapolated to zero slope.

.param range_select=0
.param dis_level=0
.param top=0.5
.param ramp_time=1.6u
.param settle=50n

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* source into the replica, discharge into the capacitor or parked
Vrng rng 0 {range_select*vdd}
Vchg chg 0 0
Vchgb chg_b 0 {vdd}
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Vrst rstcap 0 0
Vdis dis 0 {dis_level*vdd}
Cw4 dis 0 5f
Cw11 ndis 0 5f
Cw12 vcasn 0 5f

* capacitor held at the replica plus the ramp
Ehold cap offset rep 0 1
Voffset offset 0 pwl(0 {top} {settle} {top} {settle + ramp_time} 0 {2*settle + ramp_time} 0)

.save i(voffset) v(cap) v(rep)

.control

* results kept across runs
let capacitance = 0
let full_scale = 0
let parked = vector(3)
let taken = vector(12)
let nominal = vector(2)
let nominal[0] = 0.5u
let nominal[1] = 0.125u

* measure the capacitance on a short parked ramp
alterparam top = 0.4
alterparam ramp_time = 200n
reset
tran 1n 300n 0 2n
let current = -i(voffset)
linearize current
let capacitance[0] = -mean(current[100,200])*200n/0.4
let full_scale[0] = 800f/capacitance
destroy all

* each range at the real slope and twice it, parked then discharging, on a 1 ns grid
foreach range 0 1
  foreach speed 1 2
    let ramp = 800f/nominal[$range]/$speed
    let stop_time = 100n + ramp
    let top_from = floor((50n + 0.02*ramp)/1n)
    let top_to = floor((50n + 0.04*ramp)/1n)
    let bottom_from = floor((50n + 0.96*ramp)/1n)
    let bottom_to = floor((50n + 0.98*ramp)/1n)
    alterparam range_select = $range
    alterparam top = $&full_scale
    alterparam ramp_time = $&ramp
    foreach level 0 1
      alterparam dis_level = $level
      reset
      tran 1n $&stop_time 0 5n
      let current = -i(voffset)
      linearize current
      let top_current = mean(current[top_from,top_to])
      let bottom_current = mean(current[bottom_from,bottom_to])
      let all_current = mean(current[top_from,bottom_to])
      if $level = 0
        let parked[0] = top_current
        let parked[1] = bottom_current
        let parked[2] = all_current
      else
        let first = 6*$range + 3*($speed - 1)
        let taken[first] = top_current - parked[0]
        let taken[first + 1] = bottom_current - parked[1]
        let taken[first + 2] = all_current - parked[2]
      end
      destroy all
    end
  end
end

* extrapolate to zero slope
let source = vector(6)
let parasitic = vector(2)
foreach range 0 1
  let slope = full_scale*nominal[$range]/800f
  let index = 0
  while index < 3
    let source[3*$range + index] = 2*taken[6*$range + index] - taken[6*$range + 3 + index]
    let index = index + 1
  end
  let parasitic[$range] = (taken[6*$range + 2] - taken[6*$range + 5])/slope
end

* figures
let capacitance_pf = 1e12*capacitance
let full_scale_mv = 1e3*full_scale
let idis_r0_top_na = 1e9*source[0]
let idis_r0_bottom_na = 1e9*source[1]
let idis_r0_mean_na = 1e9*source[2]
let idis_r1_top_na = 1e9*source[3]
let idis_r1_bottom_na = 1e9*source[4]
let idis_r1_mean_na = 1e9*source[5]
let sag_r0_pct = 100*(source[0] - source[1])/source[0]
let sag_r1_pct = 100*(source[3] - source[4])/source[3]
let ratio_r0_r1 = source[2]/source[5]
let ratio_error_pct = 100*(ratio_r0_r1/4 - 1)
let taken_r0_mean_na = 1e9*taken[2]
let taken_r1_mean_na = 1e9*taken[8]
let parasitic_r0_ff = 1e15*parasitic[0]
let parasitic_r1_ff = 1e15*parasitic[1]
echo capacitance_pf = $&capacitance_pf
echo full_scale_mv = $&full_scale_mv
echo idis_r0_top_na = $&idis_r0_top_na
echo idis_r0_bottom_na = $&idis_r0_bottom_na
echo idis_r0_mean_na = $&idis_r0_mean_na
echo idis_r1_top_na = $&idis_r1_top_na
echo idis_r1_bottom_na = $&idis_r1_bottom_na
echo idis_r1_mean_na = $&idis_r1_mean_na
echo sag_r0_pct = $&sag_r0_pct
echo sag_r1_pct = $&sag_r1_pct
echo ratio_r0_r1 = $&ratio_r0_r1
echo ratio_error_pct = $&ratio_error_pct
echo taken_r0_mean_na = $&taken_r0_mean_na
echo taken_r1_mean_na = $&taken_r1_mean_na
echo parasitic_r0_ff = $&parasitic_r0_ff
echo parasitic_r1_ff = $&parasitic_r1_ff
.endc
.end
