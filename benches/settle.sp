TAC first conversion after a change from range 1 to range 0
.include channel_fixture.spice
* The channel idles in range 1 from the operating point and switches to range 0.
* The first trigger follows the control's range settle, the second comes 300
* cycles later at the same phase, so their codes must agree.

.param period=6.25n
.param switch_time={20*period}
.param first_trigger={switch_time + 136*period + 8.5*period/16 + 50p}
.param second_trigger={first_trigger + 300*period}
.param stop_time={second_trigger + 250*period}

* clock, triggers, range and reset through their source resistances
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 1k
Vtrig trig_src 0 pwl({first_trigger} 0 {first_trigger + 100p} {vdd} {first_trigger + 3n} {vdd} {first_trigger + 3.1n} 0
+ {second_trigger} 0 {second_trigger + 100p} {vdd} {second_trigger + 3n} {vdd} {second_trigger + 3.1n} 0)
Rtrig trig_src trig 1k
Vrng rng_src 0 pwl(0 {vdd} {switch_time} {vdd} {switch_time + 100p} 0)
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 {1.5*period} 0 {1.5*period + 100p} {vdd})
Rrst rst_src rst_n 1k

.save v(trig) v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* looser tolerances and a 1.5 ns step cap, checked against the landed ones in doc/simulation.rst
.option reltol=1e-3 klu
.tran 1.5n {stop_time}

.control
* XSPICE devices cut trtol to 1, so give the default of 7 back
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat trig clk valid code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
