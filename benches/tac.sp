TAC channel, one conversion
.include channel_fixture.spice

.param range_select=0
.param period={range_select > 0.5 ? 25n : 6.25n}
.param trigger_time={16*period + 0.5*period + 50p}
.param stop_time={trigger_time + 250*period}

* clock, trigger, range and reset through their source resistances
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 1k
Vtrig trig_src 0 pulse(0 {vdd} {trigger_time} 100p 100p 3n 1)
Rtrig trig_src trig 1k
Vrng rng_src 0 {range_select*vdd}
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst rst_src rst_n 1k

.save v(trig) v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd)
* looser tolerances and a 1.5 ns step cap, checked against the landed ones in doc/simulation.rst
.option reltol=1e-3 klu
.tran 1.5n {stop_time}

.control
* XSPICE devices cut trtol to 1, so give the default of 7 back
set xtrtol=7
run
let ivdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata tac.dat trig clk valid code0 code1 code2 code3 code4 code5 code6 code7 ivdd
.endc
.end
