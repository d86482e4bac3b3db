TAC reset asserted in the middle of the ramp
.include channel_fixture.spice
* rst_n falls about a hundred counts into the first ramp and is held across
* two clock edges. A second trigger at the tac bench's phase follows after the
* control has re-armed, and its code must be right.

.param period=6.25n
.param first_trigger={16*period + 0.5*period + 50p}
.param reset_time={first_trigger + 110*period + 0.3*period}
.param release_time={reset_time + 2*period}
.param second_trigger={first_trigger + 160*period}
.param stop_time={second_trigger + 250*period}

* clock, triggers, range and reset through their source resistances
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 1k
Vtrig trig_src 0 pwl({first_trigger} 0 {first_trigger + 100p} {vdd} {first_trigger + 3n} {vdd} {first_trigger + 3.1n} 0
+ {second_trigger} 0 {second_trigger + 100p} {vdd} {second_trigger + 3n} {vdd} {second_trigger + 3.1n} 0)
Rtrig trig_src trig 1k
Vrng rng_src 0 0
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd} {reset_time} {vdd} {reset_time + 100p} 0
+ {release_time} 0 {release_time + 100p} {vdd})
Rrst rst_src rst_n 1k

.save v(trig) v(clk) v(rst_n) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(xdut.cap) v(xdut.rep)
* looser tolerances and a 1.5 ns step cap, checked against the landed ones in doc/simulation.rst
.option reltol=1e-3 klu
.tran 1.5n {stop_time}

.control
* XSPICE devices cut trtol to 1, so give the default of 7 back
set xtrtol=7
run
let cap = v(xdut.cap)
let rep = v(xdut.rep)
set wr_singlescale
set wr_vecnames
wrdata abort.dat trig clk rst_n valid code0 code1 code2 code3 code4 code5 code6 code7 cap rep
.endc
.end
