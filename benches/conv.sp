TAC full conversions, range 1 then range 0
.include channel_fixture.spice

* Four phases a range, (k + 0.5) T/16 after a clock edge for k = 0, 5, 10, 15.
* Each conversion gets a slot of 128 t/T + 45 cycles. A slot ten cycles shorter
* lost a trigger on the extracted core with one mismatch sample, whose offset
* left the control only four cycles from valid to the next trigger. The first
* range-0 trigger follows the control's range settle.
.param period_slow=25n
.param period_fast=6.25n
.param first_slow={10*period_slow}
.param switch_time={first_slow + 948*period_slow + 17n}
.param fast_start={switch_time - 17n - 2*period_fast}
.param first_fast={switch_time - 17n + 140*period_fast}
.param stop_time={first_fast + 948*period_fast}

* two clocks, switched while both are low
* The fast clock starts two of its periods before the switch, because its
* edges would otherwise force short steps all through range 1.
Vslow slow 0 pulse(0 {vdd} 0 100p 100p {period_slow/2 - 100p} {period_slow})
Vfast fast 0 pulse(0 {vdd} {fast_start} 100p 100p {period_fast/2 - 100p} {period_fast})
Bclk clk_src 0 v = time < {switch_time} ? v(slow) : v(fast)
Rclk clk_src clk 1k

* triggers
Vtrig trig_src 0 pwl(
+ {first_slow + 0*period_slow + 0.5*period_slow/16} 0 {first_slow + 0*period_slow + 0.5*period_slow/16 + 100p} {vdd}
+ {first_slow + 0*period_slow + 0.5*period_slow/16 + 3n} {vdd} {first_slow + 0*period_slow + 0.5*period_slow/16 + 3.1n} 0
+ {first_slow + 297*period_slow + 5.5*period_slow/16} 0 {first_slow + 297*period_slow + 5.5*period_slow/16 + 100p} {vdd}
+ {first_slow + 297*period_slow + 5.5*period_slow/16 + 3n} {vdd} {first_slow + 297*period_slow + 5.5*period_slow/16 + 3.1n} 0
+ {first_slow + 554*period_slow + 10.5*period_slow/16} 0 {first_slow + 554*period_slow + 10.5*period_slow/16 + 100p} {vdd}
+ {first_slow + 554*period_slow + 10.5*period_slow/16 + 3n} {vdd} {first_slow + 554*period_slow + 10.5*period_slow/16 + 3.1n} 0
+ {first_slow + 771*period_slow + 15.5*period_slow/16} 0 {first_slow + 771*period_slow + 15.5*period_slow/16 + 100p} {vdd}
+ {first_slow + 771*period_slow + 15.5*period_slow/16 + 3n} {vdd} {first_slow + 771*period_slow + 15.5*period_slow/16 + 3.1n} 0
+ {first_fast + 0*period_fast + 0.5*period_fast/16} 0 {first_fast + 0*period_fast + 0.5*period_fast/16 + 100p} {vdd}
+ {first_fast + 0*period_fast + 0.5*period_fast/16 + 3n} {vdd} {first_fast + 0*period_fast + 0.5*period_fast/16 + 3.1n} 0
+ {first_fast + 297*period_fast + 5.5*period_fast/16} 0 {first_fast + 297*period_fast + 5.5*period_fast/16 + 100p} {vdd}
+ {first_fast + 297*period_fast + 5.5*period_fast/16 + 3n} {vdd} {first_fast + 297*period_fast + 5.5*period_fast/16 + 3.1n} 0
+ {first_fast + 554*period_fast + 10.5*period_fast/16} 0 {first_fast + 554*period_fast + 10.5*period_fast/16 + 100p} {vdd}
+ {first_fast + 554*period_fast + 10.5*period_fast/16 + 3n} {vdd} {first_fast + 554*period_fast + 10.5*period_fast/16 + 3.1n} 0
+ {first_fast + 771*period_fast + 15.5*period_fast/16} 0 {first_fast + 771*period_fast + 15.5*period_fast/16 + 100p} {vdd}
+ {first_fast + 771*period_fast + 15.5*period_fast/16 + 3n} {vdd} {first_fast + 771*period_fast + 15.5*period_fast/16 + 3.1n} 0)
Rtrig trig_src trig 1k

* range 1 first, then range 0 at the clock switch
Vrng rng_src 0 pwl(0 {vdd} {switch_time} {vdd} {switch_time + 100p} 0)
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 {1.5*period_slow} 0 {1.5*period_slow + 100p} {vdd})
Rrst rst_src rst_n 1k

.save v(trig) v(clk) v(valid) v(rng) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* Looser tolerances for this long run, checked against the landed ones in doc/simulation.rst.
* Between clock edges the step may grow to 4 ns, so a range-1 ramp period takes about 30 points.
.option reltol=1e-3 klu
.tran 4n {stop_time}

.control
* XSPICE devices cut trtol to 1, so give the default of 7 back
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat trig clk valid rng code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
