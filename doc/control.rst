Conversion control
==================

The control (rtl/tac_ctrl.sv) is synthesisable SystemVerilog. It sequences the charge, hold and
ramp of one conversion, counts clock edges during the ramp and drives the reset request of the
window. It never sees the trigger itself, only the window's stop.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - System clock (160 MHz in range 0, 40 MHz in range 1)
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - rng
     - in
     - Range select, synchronised by two flip-flops
   * - stop
     - in
     - End of charge from the window, sampled on clk
   * - trip
     - in
     - Comparator output, synchronised by two flip-flops
   * - dis
     - out
     - Discharge steering, high only in RAMP (tac_idis makes its own complement)
   * - arm
     - out
     - Arms the window's trigger flip-flop
   * - rst_req
     - out
     - Closes the capacitor reset switch
   * - code[7:0]
     - out
     - Count less 64, clamped to 0..255, held until the next conversion
   * - valid
     - out
     - One-cycle pulse when a new code is out

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Lasts
     - Outputs
   * - ARMED
     - until stop is sampled high
     - arm high
   * - CHARGE
     - one cycle, from the first stop sample
     - all low
   * - HOLD
     - 4 cycles
     - all low
   * - RAMP
     - until the synchronised trip, or count 511
     - dis high
   * - DONE
     - 2 cycles
     - rst_req high, valid in the first cycle
   * - SETTLE
     - 4 cycles with stop low, 128 after a range change
     - rst_req high

The control cannot observe the charge, so CHARGE begins at the first stop sample, after the window
has ended the charge, and absorbs the second sample of the window's two-cycle stop. A count of 511
ends the ramp with code 255 and a valid pulse.

A stop whose first sample falls within three edges of the edge that raised arm is discarded, because
that trigger may have met the arming edge. The control then drops arm, closes the reset and waits
in SETTLE, with no code and no valid. SETTLE counts only cycles with stop low, so the control never
re-arms while stop is high. When the synchronised rng changes, in any state, the conversion is
aborted without valid and SETTLE lasts 128 cycles of the new clock. The range found just after
reset is taken as applied, so a release in range 1 needs no range settle.

In ngspice
----------

In ngspice the logic runs through d_cosim with Verilator and is two-state. Hold rst_n low across at
least one clock edge, because a reset that is low from the start is applied only at the first edge.
The bridges switch at 0.3 and 0.7 of vdd and drive 0 to vdd with 10 ps delays. dis, arm and rst_req
reach their pins through a kit buf_2, and code and valid are driven by the bridge itself.

Verification
------------

The ctrl bench (benches/ctrl_tb.sv, run by ``python3 -m tac.ctrl``) runs the control in Icarus
Verilog around the real-number model of the analog channel (model/tac_model.sv). The model gives
the code that each ramp must produce, and the bench checks every code and every valid pulse
against it. Three model instances differ only in the ratio of charge to discharge current, so
that the bench reaches the counts at the pedestal, over range and at the abort at 511 exactly.

.. list-table::
   :header-rows: 1

   * - Case group
     - What it covers
   * - Reset at start
     - outputs known and at their reset values while rst_n is low
   * - Random intervals
     - 300 conversions a range from a fixed seed, triggered after edges 1 to 4 of the arming window
   * - Stop in the arming window
     - a trigger 0.05, 0.5 and 0.95 periods after arming is discarded, and the next conversion is right
   * - Counts at the pedestal
     - counts 62 to 66
   * - Over range and abort
     - counts 318 to 322, 400, 510, 511, 512 and 560
   * - Reset in every state
     - no valid from the aborted conversion, reset values, and a right next conversion
   * - Trip on a clock edge
     - the model's trip lands exactly on a ramp edge
   * - Range change in every state
     - the conversion is aborted without valid, and the next one is right
   * - Totals
     - the number of valid pulses over the whole run

The bench prints the failed checks as ``failures`` (row logic_bench) and the unknown values seen on
any output after reset is first applied as ``reset_unknowns`` (row logic_reset). A planted fault,
the saturation compare off by one (tests/faults/saturation_compare.patch), turns count 320 into
code 0 and is caught by logic_bench.

The edge-exact timing cases of the control are in tests/ctrl_tb.sv, run by pytest. They use a
stand-in window, whose stop is two edges wide as in tac_window, and a stand-in comparator that
trips after a set number of ramp cycles. Both testbenches include benches/ctrl_setup.svh, which
holds the clock, reset and range stimulus, the trigger timed from the arming edge, the three
model channels, the stand-ins, the control instance and the check of unknown outputs. Each
testbench selects its channel with ``selected``.

The flow bench (flow/run.sh) takes the control through the kit's stock OpenROAD flow on sky130hd
at 160 MHz with a 5% derate, repaired at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries. It then times the routed block in one OpenSTA session per corner and prints the worst
setup and hold slack and the violations left after detailed routing. The cold libraries are used
because at 1.60 V the cells are slower cold than hot, and because hold is tightest cold at 1.95 V.
The kit has no library at 1.98 V, the top of the channel's supply range. Library names given after the work
folder (``flow/run.sh WORK ss_100C_1v60 ...``) are timed after those two and logged; they add no
figure, and a negative slack at one of them fails the script. ``make crossed`` uses this for four
more libraries (doc/corners.rst).
