* TAC conversion control

* Bus order follows the concatenations in rtl/tac_ctrl_cosim.sv. d_cosim maps
* the first node of a bridge list to the top bit of the bus, so the lists read
* inputs[4:0] = {clk rst_n rng stop trip} and
* outputs[11:0] = {dis arm rst_req code7..code0 valid}.
* The library is built by `make cosim` and $ROOT is the project root.

.subckt tac_ctrl vdd vss clk rst_n rng stop trip dis arm rst_req
+ code0 code1 code2 code3 code4 code5 code6 code7 valid

* Input bridge
ain [clk rst_n rng stop trip] [d_clk d_rst_n d_rng d_stop d_trip] tac_ctrl_in

* Control logic
alogic [d_clk d_rst_n d_rng d_stop d_trip]
+ [d_dis d_arm d_rst_req d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ tac_ctrl_logic

* Output bridge
* The code and valid pins are driven by the bridge itself, because they feed no analog block. Kit
* buffers on them cost an eighth of every device evaluation of a channel bench.
aout [d_dis d_arm d_rst_req d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [b_dis b_arm b_rst_req code7 code6 code5 code4 code3 code2 code1 code0 valid]
+ tac_ctrl_out

* Switch drivers
xdis     b_dis     vss vss vdd vdd dis     sky130_fd_sc_hd__buf_2  $ drives the discharge steering gates
xarm     b_arm     vss vss vdd vdd arm     sky130_fd_sc_hd__buf_2  $ one flip-flop D input in the window
xrst_req b_rst_req vss vss vdd vdd rst_req sky130_fd_sc_hd__buf_2  $ the window's reset gate

* Bridge levels follow vdd, because the XSPICE defaults (2.0 V input high,
* 1.0 V output high, 1 ns delays) would hang the logic at the supply corners.
.model tac_ctrl_in adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model tac_ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model tac_ctrl_logic d_cosim (simulation="$ROOT/build/cosim/tac_ctrl.so" delay=10p)

.ends tac_ctrl
