TAC full conversions in one range, for the model comparison
.include channel_fixture.spice

* The channel leaves reset in the range, so no range settle is needed, and
* the four phases follow conv: (k + 0.5) T/16 after an edge for k = 0, 5, 10, 15,
* each in a slot of 128 t/T + 45 cycles. The run stops 165 cycles after the
* last trigger, past the valid of its short interval.
.param range_select=0
.param period={range_select > 0.5 ? 25n : 6.25n}
.param first={10*period}
.param stop_time={first + 771*period + 165*period}

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 1k

* triggers
Vtrig trig_src 0 pwl(
+ {first + 0*period + 0.5*period/16} 0 {first + 0*period + 0.5*period/16 + 100p} {vdd}
+ {first + 0*period + 0.5*period/16 + 3n} {vdd} {first + 0*period + 0.5*period/16 + 3.1n} 0
+ {first + 297*period + 5.5*period/16} 0 {first + 297*period + 5.5*period/16 + 100p} {vdd}
+ {first + 297*period + 5.5*period/16 + 3n} {vdd} {first + 297*period + 5.5*period/16 + 3.1n} 0
+ {first + 554*period + 10.5*period/16} 0 {first + 554*period + 10.5*period/16 + 100p} {vdd}
+ {first + 554*period + 10.5*period/16 + 3n} {vdd} {first + 554*period + 10.5*period/16 + 3.1n} 0
+ {first + 771*period + 15.5*period/16} 0 {first + 771*period + 15.5*period/16 + 100p} {vdd}
+ {first + 771*period + 15.5*period/16 + 3n} {vdd} {first + 771*period + 15.5*period/16 + 3.1n} 0)
Rtrig trig_src trig 1k

Vrng rng_src 0 {range_select*vdd}
Rrng rng_src rng 1k
Vrst rst_src 0 pwl(0 0 {1.5*period} 0 {1.5*period + 100p} {vdd})
Rrst rst_src rst_n 1k

.save v(trig) v(clk) v(valid) v(rng) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* Looser tolerances and step cap for this long run, as in conv
.option reltol=1e-3 klu
.tran 4n {stop_time}

.control
* XSPICE devices cut trtol to 1, so give the default of 7 back
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata model_conv.dat trig clk valid rng code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
