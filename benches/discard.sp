TAC trigger in the arming cycle
.include channel_fixture.spice
* Until cutoff_time the trigger is the channel's own arm, delayed 1 ns by the
* bench, so it lands in the first cycle after arming and must be discarded.
* A normal trigger follows after the control has re-armed.

.param period=6.25n
.param cutoff_time={12*period}
.param last_trigger={40*period + 8.5*period/16 + 50p}
.param stop_time={last_trigger + 250*period}

* clock, range and reset through their source resistances
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 1k
Vrng rng_src 0 0
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 {1.5*period} 0 {1.5*period + 100p} {vdd})
Rrst rst_src rst_n 1k

* trigger from the delayed arm, then a normal one
Barm arm_copy 0 v = v(xdut.arm)
Tdelay arm_copy 0 arm_late 0 z0=50 td=1n
Rterm arm_late 0 50
Vlast last 0 pwl({last_trigger} 0 {last_trigger + 100p} {vdd} {last_trigger + 3n} {vdd} {last_trigger + 3.1n} 0)
Btrig trig_src 0 v = time < {cutoff_time} ? v(arm_late) : v(last)
Rtrig trig_src trig 1k

.save v(trig) v(clk) v(valid) v(xdut.stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* looser tolerances and a 1.5 ns step cap, checked against the landed ones in doc/simulation.rst
.option reltol=1e-3 klu
.tran 1.5n {stop_time}

.control
* XSPICE devices cut trtol to 1, so give the default of 7 back
set xtrtol=7
run
let stop = v(xdut.stop)
set wr_singlescale
set wr_vecnames
wrdata discard.dat trig clk valid stop code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
