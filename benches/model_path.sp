TAC charge path, window to held level
.include ../spice/tac_core.spice
* The window, charge source, steering pair and capacitor take a trigger at one
* phase after a clock edge. Sources stand in for the control: arm rises at edge
* 2 and falls just after edge 7, a cycle after the stop that the trigger raises.

.param range_select=0
.param phase=0.5
.param period={range_select > 0.5 ? 25n : 6.25n}
.param trigger_time={phase*period/16 + 4*period + 50p}

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* clock, trigger and the control's outputs
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 1k
Vtrig trig_src 0 pwl(0 0 {trigger_time - 50p} 0 {trigger_time + 50p} {vdd} {trigger_time + 3n} {vdd} {trigger_time + 3.1n} 0)
Rtrig trig_src trig 1k
Vrst rst_src 0 pwl(0 0 {1.5*period} 0 {1.5*period + 100p} {vdd})
Rrst rst_src rst_n 1k
Varm arm_src 0 pwl(0 0 {2*period + 150p} 0 {2*period + 250p} {vdd} {7*period + 150p} {vdd} {7*period + 250p} 0)
Rarm arm_src arm_in 1k
Xarm arm_in 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2
Vreq req_src 0 pwl(0 {vdd} {2*period + 150p} {vdd} {2*period + 250p} 0)
Rreq req_src req_in 1k
Xreq req_in 0 0 vdd vdd rst_req sky130_fd_sc_hd__buf_2
Vdis dis_src 0 0
Rdis dis_src dis_in 1k
Xdis dis_in 0 0 vdd vdd dis sky130_fd_sc_hd__buf_2

* window, core and comparator with the channel's wire loads
Vrng rng 0 {range_select*vdd}
Xwin vdd 0 trig clk arm rst_req rst_n chg chg_b rstcap stop tac_window
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Xcomp vdd 0 nbias cap rep trip tac_comp
Cw1 chg 0 10f
Cw2 chg_b 0 10f
Cw3 rstcap 0 5f
Cw4 dis 0 5f
Cw6 stop 0 3f
Cw7 trip 0 3f
Cw8 arm 0 3f
Cw9 rst_req 0 3f
Cw10 pbias 0 20f
Cw11 ndis 0 5f
Cw12 vcasn 0 5f
Cw13 vxref 0 5f
Cw14 nbias 0 5f

.save v(clk) v(trig) v(chg) v(cap) v(rep)
.tran {period/64} {10*period}

.control
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let trig = v(trig)
let chg = v(chg)
let cap = v(cap)
let rep = v(rep)
wrdata model_path.dat clk trig chg cap rep
.endc
.end
