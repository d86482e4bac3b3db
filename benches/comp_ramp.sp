TAC comparator trip on a linear ramp
.include ../spice/tac_core.spice
* The ramp follows v(rep) through 10 kOhm into 1.6 pF, so the input lags the B
* source by 16 ns of ramp. Both crossings are taken at the input node itself.

.param slope_r0=0.3125e6
.param slope_r1=0.078125e6
.param range_select=0
.param slope={range_select > 0.5 ? slope_r1 : slope_r0}
.param lead=0.2
.param ramp_start=10n
.param stop_time={ramp_start + 1.5*lead/slope}

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* core idle, source into the replica, capacitor reset onto it
Vrng rng 0 {range_select*vdd}
Vchg chg 0 0
Vchgb chg_b 0 {vdd}
Vdis dis 0 0
Vrst rstcap 0 {vdd}
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core

* ramp from lead above the replica, where the first stage is fully steered as in the channel
Bramp drive 0 V = v(rep) + {lead} - {slope}*max(time - {ramp_start}, 0)
Rramp drive inp 10k
Cramp inp 0 1.6p

* comparator and its loads as in the channel
Xcomp vdd 0 nbias inp rep trip tac_comp
* The control's input bridge draws nothing, so a kit inverter stands for a real gate input.
Xload trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1
Cw7 trip 0 3f
Cw11 ndis 0 5f
Cw12 vcasn 0 5f
Cw14 nbias 0 5f

.save v(inp) v(rep) v(trip)
.tran 0.1n {stop_time} 0 0.5n

.control
foreach range 0 1
  alterparam range_select = $range
  reset
  run

  * replica crossing at the input, trip at half the supply
  let half_supply = @vdd[dc]/2
  let difference = v(inp) - v(rep)
  let crossing_time = -1
  let trip_time = -1
  let trip_difference = 1
  meas tran crossing_time when difference=0 fall=1
  meas tran trip_time when v(trip)=$&half_supply rise=1
  if trip_time > 0
    meas tran trip_difference find difference at=$&trip_time
  end

  * print figures only from measures that succeeded, since a failed meas keeps the old value
  if (crossing_time < 0) | (trip_time < 0) | (trip_difference > 0.5)
    echo error: range $range did not cross the replica or did not trip
  else
    let delay_ns = 1e9*(trip_time - crossing_time)
    let offset_mv = 1e3*trip_difference
    echo trip_delay_r{$range}_ns = $&delay_ns
    echo trip_offset_r{$range}_mv = $&offset_mv
  end
  destroy all
end
.endc
.end
