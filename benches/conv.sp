TAC full conversions, range 1 then range 0, or one range alone
.include channel_fixture.spice

* Range order. The channel leaves reset in first_range and converts four times
* there. With range_change=1 it then changes to the other range and converts
* four times more (conv). With range_change=0 it stays in first_range, as the
* model bench needs.
.param first_range=1
.param range_change=1

* Four phases a range, (k + 0.5) T/16 after a clock edge for k = 0, 5, 10, 15.
* Each conversion gets a slot of 128 t/T + 45 cycles. A slot ten cycles shorter
* lost a trigger on the extracted core with one mismatch sample, whose offset
* left the control only four cycles from valid to the next trigger. The first
* trigger after a range change follows the control's range settle. A run in one
* range stops 165 cycles after its last trigger, past the valid of its short
* interval, and its switch time lies far beyond the stop.
.param period_first={first_range > 0.5 ? 25n : 6.25n}
.param period_second={first_range > 0.5 ? 6.25n : 25n}
.param first_start={10*period_first}
.param switch_time={range_change > 0.5 ? first_start + 948*period_first + 17n : 1}
.param second_clock={switch_time - 17n - 2*period_second}
.param second_start={switch_time - 17n + 140*period_second}
.param stop_time={range_change > 0.5 ? second_start + 948*period_second : first_start + 771*period_first + 165*period_first}

* two clocks, switched while both are low
* The second clock starts two of its periods before the switch, because its
* edges would otherwise force short steps all through the first range.
Vfirst clk_first 0 pulse(0 {vdd} 0 100p 100p {period_first/2 - 100p} {period_first})
Vsecond clk_second 0 pulse(0 {vdd} {second_clock} 100p 100p {period_second/2 - 100p} {period_second})
Bclk clk_src 0 v = time < {switch_time} ? v(clk_first) : v(clk_second)
Rclk clk_src clk 1k

* triggers
Vtrig trig_src 0 pwl(
+ {first_start + 0*period_first + 0.5*period_first/16} 0 {first_start + 0*period_first + 0.5*period_first/16 + 100p} {vdd}
+ {first_start + 0*period_first + 0.5*period_first/16 + 3n} {vdd} {first_start + 0*period_first + 0.5*period_first/16 + 3.1n} 0
+ {first_start + 297*period_first + 5.5*period_first/16} 0 {first_start + 297*period_first + 5.5*period_first/16 + 100p} {vdd}
+ {first_start + 297*period_first + 5.5*period_first/16 + 3n} {vdd} {first_start + 297*period_first + 5.5*period_first/16 + 3.1n} 0
+ {first_start + 554*period_first + 10.5*period_first/16} 0 {first_start + 554*period_first + 10.5*period_first/16 + 100p} {vdd}
+ {first_start + 554*period_first + 10.5*period_first/16 + 3n} {vdd} {first_start + 554*period_first + 10.5*period_first/16 + 3.1n} 0
+ {first_start + 771*period_first + 15.5*period_first/16} 0 {first_start + 771*period_first + 15.5*period_first/16 + 100p} {vdd}
+ {first_start + 771*period_first + 15.5*period_first/16 + 3n} {vdd} {first_start + 771*period_first + 15.5*period_first/16 + 3.1n} 0
+ {second_start + 0*period_second + 0.5*period_second/16} 0 {second_start + 0*period_second + 0.5*period_second/16 + 100p} {vdd}
+ {second_start + 0*period_second + 0.5*period_second/16 + 3n} {vdd} {second_start + 0*period_second + 0.5*period_second/16 + 3.1n} 0
+ {second_start + 297*period_second + 5.5*period_second/16} 0 {second_start + 297*period_second + 5.5*period_second/16 + 100p} {vdd}
+ {second_start + 297*period_second + 5.5*period_second/16 + 3n} {vdd} {second_start + 297*period_second + 5.5*period_second/16 + 3.1n} 0
+ {second_start + 554*period_second + 10.5*period_second/16} 0 {second_start + 554*period_second + 10.5*period_second/16 + 100p} {vdd}
+ {second_start + 554*period_second + 10.5*period_second/16 + 3n} {vdd} {second_start + 554*period_second + 10.5*period_second/16 + 3.1n} 0
+ {second_start + 771*period_second + 15.5*period_second/16} 0 {second_start + 771*period_second + 15.5*period_second/16 + 100p} {vdd}
+ {second_start + 771*period_second + 15.5*period_second/16 + 3n} {vdd} {second_start + 771*period_second + 15.5*period_second/16 + 3.1n} 0)
Rtrig trig_src trig 1k

* first range, then the other one at the clock switch
Vrng rng_src 0 pwl(0 {first_range*vdd} {switch_time} {first_range*vdd} {switch_time + 100p} {(1 - first_range)*vdd})
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 {1.5*period_first} 0 {1.5*period_first + 100p} {vdd})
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
