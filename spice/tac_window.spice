* TAC timing window

.subckt tac_window vdd vss trig clk arm rst_req rst_n chg chg_b rstcap stop

* Clock gate
* The window only needs the clock from arming until stop falls. Gating it off through the ramp
* keeps the flip-flops quiet, which saves their switching power and most of the simulation time.
* An AND gate glitches only while clk is high, when every D input is still low. The trigger
* passes an identical gate, so both paths carry the same delay.
xwindow_en arm chg first stop vss vss vdd vdd window_en sky130_fd_sc_hd__or4_1
xclk_gate clk window_en vss vss vdd vdd gclk sky130_fd_sc_hd__and2_1            $ four clock loads
xtrig_gate trig vdd vss vss vdd vdd trig_g sky130_fd_sc_hd__and2_1              $ same cell as the clock gate
ctrig_g trig_g vss 5f    $ three flip-flop clock pins less than gclk carries

* Trigger flip-flop
xtrig_ff trig_g arm tff_clr_b vss vss vdd vdd chg chg_b sky130_fd_sc_hd__dfrbp_1  $ kit flop with Q_N, both outputs drive a steering driver
xtrig_clr stop rst_n vss vss vdd vdd tff_clr_b sky130_fd_sc_hd__nor2b_1         $ clear on stop or rst_n, one gate in the stop path

* Replica of the trigger clock-to-output path
* Its D is tied high, so the output is cleared by a short pulse after every
* falling clock edge. The pulse must end well before the next rising edge to
* avoid a reset-recovery race that would move the replica edge.
xrep_ff gclk vdd rep_clr_b vss vss vdd vdd clk_rep clk_rep_b sky130_fd_sc_hd__dfrbp_1  $ same cell as the trigger flop
crep_load clk_rep vss 11f    $ matches the steering drivers and wire load on chg
crep_setup clk_rep vss 10f   $ delays the replica by about the setup time of ff1, centres the boundary at every corner
crep_load_b clk_rep_b vss 11f  $ matches the load on chg_b
xclk_inv gclk vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_1
xclk_dly gclk vss vss vdd vdd clk_late sky130_fd_sc_hd__dlygate4sd3_1       $ 0.3 to 0.45 ns pulse, released 2.5 ns before the next edge at 160 MHz
xrep_clr clk_n clk_late rst_n vss vss vdd vdd rep_clr_b sky130_fd_sc_hd__a21boi_0  $ pulse gate, rst_n also clears the replica

* Edge decision and stop
xff1 clk_rep chg rst_n vss vss vdd vdd first sky130_fd_sc_hd__dfrtp_1      $ its setup sets the decision band
xff2 gclk first rst_n vss vss vdd vdd stop sky130_fd_sc_hd__dfrtp_1

* Reset switch request
* Started is trig or chg or stop. The trig term opens the switch before chg
* steers the source onto the capacitor, and the stop term holds it open after
* chg falls at the second edge, a cycle before the control drops arm.
xidle trig chg stop vss vss vdd vdd idle sky130_fd_sc_hd__nor3_1
xrstcap arm idle rst_req vss vss vdd vdd rstcap sky130_fd_sc_hd__a21o_1    $ drives the reset switch gate

* Estimated wire loads
cw_chg chg vss 2f
cw_chg_b chg_b vss 2f
cw_rep clk_rep vss 2f
cw_rep_b clk_rep_b vss 2f
cw_tff_clr tff_clr_b vss 1f
cw_rep_clr rep_clr_b vss 1f
cw_clk_n clk_n vss 1f
cw_clk_late clk_late vss 1f
cw_first first vss 1f
cw_stop stop vss 2f
cw_idle idle vss 1f
cw_gclk gclk vss 2f
cw_window_en window_en vss 1f
cw_rstcap rstcap vss 2f

.ends tac_window
