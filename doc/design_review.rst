Design review
=============

The plan of the channel was reviewed before any circuit existed, and again later by reading the
plan against the specification. The table keeps each fault that was shown with a failing case, how
severe it is, the fix now in the design, and the bench or test that covers it. A row that says
"not yet" names the part that is still to be built, and the same part stands in signoff/pending.
The window, idis and steer benches hold no row. `make review` runs them at the three corners as
part of `make check`, and their figures are printed but not judged.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - FF1 sampled chg one trigger clock-to-output after the true edge, so a trigger up to 0.26 to
       0.77 ns before an edge was counted from the next edge, 128 LSB high.
     - serious
     - FF1 is clocked by a replica of the trigger flip-flop's clock-to-output path with 10 fF more
       load, which covers FF1's setup time. FF2 stays on the clock.
     - window bench (decision band and boundary); inl and conv judge every code against the
       specification's interval.
   * - 2
     - The model has only the currents, the capacitance and the comparator delay, while the stop
       path and the switches add several LSB.
     - serious
     - The model bench will add a charge-path and a ramp-path bench.
     - not yet: the model is not built (model row pending).
   * - 3
     - The reset switch had no control of its own, so the capacitor was left 4 to 70 mV off the
       replica after a reset during RAMP or at power-up.
     - serious
     - rst_req closes the switch from the trip through DONE and SETTLE and after reset. The window
       opens it at the trigger (the trigger itself counts as started), rst_n clears the window.
     - tests/ctrl_tb.sv asserts rst_n in every state; tac bench. A transistor case with a reset in
       RAMP is not yet run.
   * - 4
     - The XSPICE bridge defaults (2.0 V input high, 1.0 V output high) hang the control.
     - serious
     - One bridge card with levels from vdd and 10 ps delays.
     - tac bench at tt (function_typical met); the other corners run in the function row.
   * - 5
     - The 4:1 range steps could not match with 8 um2 NMOS and 40 um2 PMOS units.
     - serious
     - PMOS units of 140 um2 (50/2.8), NMOS units as two 2.4/13.5 devices in series (65 um2), each
       a separate instance.
     - slope_ratio_mismatch over 10 fixed-seed samples.
   * - 6
     - The discharge stack ran out of headroom near the replica at ff_hot in range 1.
     - serious
     - Moderate-inversion stack with a weak-inversion cascode, needing about 0.25 V.
     - idis bench (capacitor at the replica level, both ranges, every corner).
   * - 7
     - Offsets and gain error overran a 32-count pedestal.
     - serious
     - Pedestal of 64.
     - tac bench code_error, conv and inl at ss_cold.
   * - 8
     - pbias noise on 1 pF of unit gates alone gave about 11 ps.
     - serious
     - About 16 pF on pbias (13 pF of MOS capacitance and the unit gates), NMOS bias devices 8 um
       long. The PMOS bias devices keep the charge units' 2.8 um so that the mirror ratios hold. The
       noise post script states its flicker limit.
     - noise row; startup row.
   * - 9
     - A trigger soon after a range change charged several percent low.
     - minor
     - The control settles for a number of cycles after any range change (see case 1 of the second
       review).
     - conv bench, whose first range-0 trigger follows the range settle.
   * - 10
     - A trigger at the arming edge could leave chg metastable.
     - minor
     - The control discards a stop whose first sample falls within three edges of arming.
     - tests/ctrl_tb.sv discard cases.
   * - 11
     - The CPU estimate left out the reruns of planted faults.
     - minor
     - Faults will aim at one-corner or short benches. The README records the measured rate.
     - README (CI wall time); faults not yet planted.
   * - 12
     - The charge delivered in the end-of-charge crossing varies with the interval because the
       replica droops during the charge.
     - minor
     - Make-before-break drivers and regular-Vth switches that keep src above the ramp top.
     - steer bench (crossing charge at the shortest and longest interval); inl and inl_fine rows.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a change from range 1 to range 0 the three unit gates rejoined pbias and the 32-cycle
       settle ended long before the bias recovered, so the first conversion read low with valid.
     - serious
     - Both sources now keep every unit biased and dump the unused ones at their drains, so a range
       change no longer moves pbias or nbias. The charge current settles within 0.2% in 0.3 us at
       tt. The control's range settle was sized from that run to 128 cycles.
     - settle bench and its row range_settle (first range-0 code after the range settle within
       1 LSB of a settled code at the same interval); conv runs range 1 first and triggers range 0
       right after the range settle.
   * - 2
     - A stop discarded after arming was still high a cycle later, and a control that stayed in
       ARMED took the second sample as a new conversion with a false code.
     - serious
     - A discard drops arm, asserts rst_req and waits in SETTLE, which counts only cycles with stop
       low. The limit is counted in sampled clock edges.
     - discard bench with the real window, whose trigger is the channel's own arm delayed by 1 ns,
       and its rows discard (no valid from the early trigger) and discard_exercised (the early
       trigger did raise stop); tests/ctrl_tb.sv discard cases.

Review runs
-----------

Figures printed by `make review` in the clean-clone CI run of 2026-12-20 (schematic, no row holds
them).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Window decision band (ps)
     - 20
     - 20
     - 30
   * - Window boundary after the edge (ps)
     - 17
     - 17
     - 27
   * - Trigger to chg (ps)
     - 521
     - 845
     - 407
   * - Discharge, range 0, capacitor at the replica (nA)
     - 498
     - 495
     - 489
   * - Discharge sag over the ramp, range 0 (%)
     - 0.34
     - 0.14
     - 1.05
   * - Discharge ratio, range 0 over range 1
     - 4.002
     - 4.002
     - 3.951
   * - Largest source step at a steering edge (%)
     - 5.1
     - 13.4
     - 4.0
   * - Crossing charge, shortest and longest interval (fC)
     - 4.9, 1.2
     - 8.1, 2.4
     - 3.0, 1.1

The crossing charge moves by 3.7 fC at tt and 5.7 fC at ss_cold between the shortest and longest
interval, about ten times the 0.5 fC that the 0.5 LSB stretch would allow from this term alone. The
INL rows still meet their limits (0.46 LSB worst, at ss_cold), so the crossing is not yet the
limiting error, but it is the first term to reduce when the stretch row is pursued.
