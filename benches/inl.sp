TAC end-of-charge voltage over 16 trigger phases
.include channel_fixture.spice

.param range_select=0
.param phase_index=0
.param phase_fraction=0.5
.param period={range_select > 0.5 ? 25n : 6.25n}
.csparam stop_time={19.5*period}

* clock, trigger, range and reset through their source resistances
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 1k
* The trigger time is written out in the source, since signoff looks there for phase_fraction.
Vtrig trig_src 0 pulse(0 {vdd} {12*period + (phase_index + phase_fraction)*period/16 + 50p} 100p 100p 3n 1)
Rtrig trig_src trig 1k
Vrng rng_src 0 {range_select*vdd}
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 {1.5*period} 0 {1.5*period + 100p} {vdd})
Rrst rst_src rst_n 1k

.save v(trig) v(clk) v(xdut.cap) v(xdut.rep)
* KLU factors the channel's matrix faster than the default solver, on the same time points
.option klu

.control
* XSPICE devices cut trtol to 1, so give the default of 7 back. reltol stays at
* 1e-4 here, because 1e-3 moved the held voltages by up to 0.35 LSB.
set xtrtol=7
set wr_singlescale
set wr_vecnames
let phase = 0
while phase < 16
  alterparam phase_index = $&phase
  reset
  tran 0.5n $&stop_time
  let cap = v(xdut.cap)
  let rep = v(xdut.rep)
  if phase < 10
    wrdata inl_0{$&phase}.dat trig clk cap rep
  else
    wrdata inl_{$&phase}.dat trig clk cap rep
  end
  destroy all
  let phase = phase + 1
end
.endc
.end
