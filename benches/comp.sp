TAC comparator trip against the replica on the range-0 ramp
* The comparator alone, with nbias, the replica and the ramp load copied from
* the channel. The figure is in range-0 LSB of held voltage.

.param slope=0.3125e6
.param lsb=1.95e-3
.param lead=0.2
.param ramp_start=10n
.param stop_time={ramp_start + 1.5*lead/slope}
.csparam lsb={lsb}

* supply
Vdd vdd 0 {vdd}

* nbias from a copy of the bias generator's 8/8 diode
Ibias vdd nbias 8u
XMN4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw14 nbias 0 5f

* The replica is tac_steer's lvt diode with the range-0 charge current of
* four 16 uA units steered into it, so its level follows the corner.
Irep vdd rep 64u
XMR rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* ramp from lead above the replica through the capacitor node's load
Bramp drive 0 V = v(rep) + {lead} - {slope}*max(time - {ramp_start}, 0)
Rramp drive inp 10k
Cramp inp 0 1.6p

* comparator and the control's input as its load
Xcomp vdd 0 nbias inp rep trip tac_comp
Xload trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1
Cw7 trip 0 3f

.save v(inp) v(rep) v(trip)
.tran 0.1n {stop_time} 0 0.5n

.control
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

* print only from measures that succeeded, since a failed meas keeps the old value
if (crossing_time < 0) | (trip_time < 0) | (trip_difference > 0.5)
  echo error: the ramp did not cross the replica or the comparator did not trip
else
  let trip_lsb = trip_difference/lsb
  let trip_mv = 1e3*trip_difference
  let delay_ns = 1e9*(trip_time - crossing_time)
  echo trip_lsb = $&trip_lsb
  echo trip_mv = $&trip_mv
  echo delay_ns = $&delay_ns
end
.endc
.end
