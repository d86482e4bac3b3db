* Control co-simulation, one conversion

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/tac_ctrl.spice
.param vdd=1.8

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock at 160 MHz through 1 kOhm, edge k at 1.05 ns + k * 6.25 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
rclk clk_src clk 1k

* Reset released between edges 3 and 4, so arm rises at edge 7
* Hold rst_n low over a clock edge, because the two-state logic sees no
* falling edge on a reset that starts low and applies it only at a clock edge.
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1k
rrng rng vss 1k

* Stop two samples wide (edges 15 and 16), as the window gives it
vstop stop_src 0 pulse(0 {vdd} 88.8n 100p 100p 12.4n 1)
rstop stop_src stop 1k

* Trip 98.5 cycles after the ramp starts at edge 20, giving count 100 and code 36
vtrip trip_src 0 pulse(0 {vdd} 741.7n 100p 100p 100n 1)
rtrip trip_src trip 1k

xctrl vdd vss clk rst_n rng stop trip dis arm rst_req
+ code0 code1 code2 code3 code4 code5 code6 code7 valid tac_ctrl

* Loads like a kit gate each
cdis dis vss 5f
carm arm vss 5f
crst_req rst_req vss 5f

* Keep the step off 10 ps, with which ngspice 45 stopped at a clock edge
* (timestep too small at 482.25 ns) once d_cosim was in the deck.
.tran 50p 880n

* Pin-to-pin delays from the clock edge at the 50% points, rise n of clk is edge n-1
* The first rise of rst_req is the reset at edge 0.
.meas tran arm_rise_delay trig v(clk) val={0.5*vdd} rise=8 targ v(arm) val={0.5*vdd} rise=1
.meas tran arm_fall_delay trig v(clk) val={0.5*vdd} rise=16 targ v(arm) val={0.5*vdd} fall=1
.meas tran dis_rise_delay trig v(clk) val={0.5*vdd} rise=21 targ v(dis) val={0.5*vdd} rise=1
.meas tran dis_fall_delay trig v(clk) val={0.5*vdd} rise=122 targ v(dis) val={0.5*vdd} fall=1
.meas tran rst_req_fall_delay trig v(clk) val={0.5*vdd} rise=8 targ v(rst_req) val={0.5*vdd} fall=1
.meas tran rst_req_rise_delay trig v(clk) val={0.5*vdd} rise=122 targ v(rst_req) val={0.5*vdd} rise=2

* Code read after the conversion, valid counted in clock cycles
.meas tran bit0 find v(code0) at=870n
.meas tran bit1 find v(code1) at=870n
.meas tran bit2 find v(code2) at=870n
.meas tran bit3 find v(code3) at=870n
.meas tran bit4 find v(code4) at=870n
.meas tran bit5 find v(code5) at=870n
.meas tran bit6 find v(code6) at=870n
.meas tran bit7 find v(code7) at=870n
.meas tran valid_area integ v(valid) from=0 to=880n
.meas tran code param='(bit0>0.5*vdd) + 2*(bit1>0.5*vdd) + 4*(bit2>0.5*vdd) + 8*(bit3>0.5*vdd) + 16*(bit4>0.5*vdd) + 32*(bit5>0.5*vdd) + 64*(bit6>0.5*vdd) + 128*(bit7>0.5*vdd)'
.meas tran valid_cycles param='valid_area / (vdd * 6.25n)'

.end
