Design review
=============

The plan of the channel was reviewed before any circuit existed, and again later by reading the
plan against the specification. The landed first cut was reviewed a third time from its netlists
and benches, and drawing the core turned up two more faults. The drawn channel was reviewed a
fourth time, with the plan of its next steps. Each table keeps each fault that was shown with a failing case, how
severe it is, the fix now in the design, and the bench or test that covers it. A row that says
"not yet" names the part that is still to be built, and the same part stands in signoff/pending.
Under "Covered by" a row name means that the row judges the figure in every `signoff run`. A
figure that a bench only prints is said to be printed.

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
     - window_boundary row (the window bench's decision boundary, with the core as the load of chg);
       the decision band is printed. inl and conv judge every code against the specification's
       interval.
   * - 2
     - The model has only the currents, the capacitance and the comparator delay, while the stop
       path and the switches add several LSB.
     - serious
     - The model bench measures the charge path (window, steering pair, source and capacitor at
       two intervals a range) for the chg width beyond the interval and the held pedestal, and the
       ramp path for the delay from the dis edge to the ramp, the ramp-start loss at two levels and
       the comparator's trip delay on each range's own slope.
     - model row (model bench: four full conversions a range on transistors against the model,
       every corner).
   * - 3
     - The reset switch had no control of its own, so the capacitor was left 4 to 70 mV off the
       replica after a reset during RAMP or at power-up.
     - serious
     - rst_req closes the switch from the trip through DONE and SETTLE and after reset. The window
       opens it at the trigger (the trigger itself counts as started), rst_n clears the window.
     - tests/ctrl_tb.sv asserts rst_n in every state; abort_valid, abort_restart and
       abort_function rows (abort bench, a reset in the middle of the ramp on transistors).
   * - 4
     - The XSPICE bridge defaults (2.0 V input high, 1.0 V output high) hang the control.
     - serious
     - One bridge card with levels from vdd and 10 ps delays.
     - tac bench at tt (function_typical met); the other corners run in the function row.
   * - 5
     - The 4:1 range steps could not match with 8 um2 NMOS and 40 um2 PMOS units.
     - serious
     - PMOS units of 140 um2 (50/2.8), NMOS units first as two 2.4/13.5 devices in series (65 um2)
       and now, after the drawn core spread the 4:1 ratio twice as wide as budgeted, as four
       4.8/13.5 devices in series (259 um2), each a separate instance.
     - slope_ratio_mismatch over 10 fixed-seed samples on the extracted core. With the two-device
       units one sample read 4.13 and the discharge 4:1 ratio alone spread 0.82% rms, about twice
       the budget. With the four-device units the ratio spreads 0.26% over 40 samples and the ten
       samples of the row read 3.94 to 4.06.
   * - 6
     - The discharge stack ran out of headroom near the replica at ff_hot in range 1.
     - serious
     - Moderate-inversion stack with a weak-inversion cascode, needing about 0.25 V.
     - discharge_sag_r0 and discharge_sag_r1 rows (idis bench, the real ramp down to the replica,
       both ranges, every corner).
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
     - The two planted faults of the core aim at the short stab bench and at LVS. The CI wall time
       and the simulation's core-minutes are printed in the README.
   * - 12
     - The charge delivered in the end-of-charge crossing varies with the interval because the
       replica droops during the charge.
     - minor
     - Make-before-break drivers and a high-threshold pair that stays saturated, so src sits flat
       above the ramp top.
     - inl, inl_fine and core_inl rows; the steer bench prints the crossing charge at T and 2T.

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

Third review
------------

The landed first cut was reviewed from its netlists, benches and post scripts, with short runs at
one corner at a time. Findings 1 to 3 are faults of the core and were repaired before it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the ss_cold ramp top the cascode left saturation and the charge current drooped 4.8% over
       the last 3 ns of a long charge, because src followed the capacitor up through a steering
       switch in triode.
     - serious
     - hvt 20/0.3 steering pair that stays saturated up to the ramp top, replica 300/1, cascode
       40/0.5, vxref 0.05 V closer to vdd. src now sits 0.097 V under x at the ss_cold ramp top,
       not the 0.15 V aimed at (signoff/pending, charge_headroom).
     - charge_droop row (steer bench, charge current at the corner's ramp top against the start of
       the measured half, within 0.5%) and charge_droop_ss_hot (the same at ss_cold and 70 C).
   * - 2
     - In range 0 at ff_hot the off PMOS dumps of the discharge source leaked 2.2 nA each, so the
       4:1 step was 3.951 and the leak moved over the ramp.
     - serious
     - Each unit keeps its own cascode. Range 1 dumps units 2 to 4 through cascodes of their own and
       NMOS switches held 0.2 V under their sources in range 0, which leak femtoamperes.
     - discharge_ratio row (within 0.2% of 4), discharge_sag_r0 and discharge_sag_r1 rows (under
       0.3%), idis bench over the real ramp, every corner.
   * - 3
     - The nodes parked at the replica charged from the capacitor when dis rose, 1.07% of the held
       level in range 0 against 0.38% in range 1 at ff_hot, and vcasn was kicked by 31 mV.
     - serious
     - The cascodes sit on the unit drains with their drains on dout, narrow, with a minimum
       steering pair, so only dout swings and it carries the same capacitance in both ranges.
     - rampstart_growth row (rampstart bench, the growth of the loss with the held level, range 0
       less range 1, within 0.1%); the losses at two levels in each range are printed. The charge
       taken at the ramp start comes back as the parked nodes discharge into the capacitor over
       the ramp, so the trip time is set by the discharge current alone.
   * - 4
     - stab held the capacitor at 0.45 and 1.05 V at every corner, below the replica and below the
       ss_cold ramp top.
     - serious as practice
     - stab holds the capacitor at the corner's replica and at the replica plus 800 fC over the
       capacitance it measures, in both ranges.
     - stability row. The planted fault that leaves out the loop's compensation is not caught by
       it, because the loop keeps over 60 deg without it on the extracted core (signoff/pending).
   * - 5
     - steer's step figure looked only within 3 ns of each edge and missed a droop late in the
       charge.
     - serious as practice
     - The droop figure compares the current at the ramp top with the start of the measured half.
     - charge_droop row.
   * - 6
     - noise fed the comparator's reference input from an ideal source, so the replica's own noise
       was missing.
     - serious as practice
     - The comparator's reference is the core's replica node, in the ramp state.
     - noise row.
   * - 7
     - The conversion-time figures were taken at the longest conv interval (1.97 T), not at 2T.
     - minor
     - conv fits the four conversion times against their intervals and reports the time at 2T.
     - conversion_time_r0 and conversion_time_r1 rows.
   * - 8
     - Nothing judged the window's decision boundary, on which finding 1 of the first review rests.
     - moderate
     - The boundary is a row at every corner.
     - window_boundary row.
   * - 9
     - On a linear ramp through the replica at tt the comparator tripped 1.76 mV below the replica
       on the range-0 slope and 0.36 mV above it on the range-1 slope, a systematic offset of the
       second stage, so one trip delay for both ranges erred by 0.4 to 0.7 count.
     - moderate
     - The second-stage NMOS is 8/5 of the first-stage mirror at the same length, which centres the
       static offset within 0.2 mV at the three corners. The trip then lags the crossing by about
       12 ns on the range-0 slope and 18 to 20 ns on the range-1 slope, and the model takes the
       delay of each range and corner from the comparator's ramp bench.
     - model row (comp_ramp deck inside the model bench).

Found while drawing the core
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The window bench loaded chg with 20 fF, more than the channel does, so it placed the
       decision boundary 17 ps after the edge while the channel's own was 77 ps after it: a trigger
       50 ps after an edge read 121 LSB low at tt.
     - serious
     - The window bench loads chg with the core and the channel's wire loads, and the replica's
       load in tac_window was cut to match the real load of chg.
     - window_boundary row.
   * - 2
     - On the first extraction of the repaired core the ramp-start loss grew with the held level
       0.11 to 0.16% faster in range 1 than in range 0. dout coupled 1.5 fF into the unit drains
       m2 to m4, whose charge is lost to vdd in range 1, and dis_b carried 41 fF of wiring, so both
       steering switches were on for 0.2 ns and the capacitor discharged into the replica.
     - serious
     - dout is joined by a short track inside the discharge row's ring, the cascode order keeps m2
       off the dout track, and dis_b is routed next to its inverter (13 fF).
     - rampstart_growth row.

Review of the drawn channel
---------------------------

The landed channel with its drawn core was read from its netlists and plots and run outside CI: the
inl deck at 16 other trigger phases, a 300-sample estimate of the charge and discharge currents, and
one conv run at tt for its cost. The plan's next steps were reviewed at the same time, and two of
those findings (4 and 5 below) bear on this channel as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The channel's gain Ichg/Idis spread 2.3% rms over 300 fixed-seed samples at tt, because the
       discharge reference was one 1.03/3.7 PMOS (3.8 um2) on pbias. The new gain bench read 2.19%
       rms over its 30 samples on the landed circuit.
     - serious for a system without per-channel calibration
     - The reference is eight 12.55/2.8 PMOS in series (281 um2), at the charge units' length and
       1/128 of their W/L. The gain bench reads 0.57% rms over 30 samples at tt, ratio 129.7 to
       132.4 (``signoff sim signoff/tac.toml gain --corner tt --samples 30`` on commit 40b242f).
     - gain_spread row (sigma/mean at most 0.7%, 30 samples at tt).
   * - 2
     - ndis took about 18 us to settle after power-up, 15.5 to 16.0 us in the new startup bench on
       the landed circuit, because 0.5 uA charged the 32 long gates on ndis and the diode's gm left
       a time constant of 0.7 to 1.8 us.
     - moderate
     - A loop sets ndis: the reference stacks sit under cascodes, and their drain drives ndis through
       a 40/1 lvt follower with a 40 uA sink. A timer holds the loop's compensation node at vdd for
       about 1.2 us after the supply starts, so ndis settles from above, and then turns the start-up
       switch off for good. The discharge current settles within 1% in 3.39, 3.44 and 2.80 us at tt,
       ss_cold and ff_hot (commit 40b242f). The 2 us aimed at is not met, because the reference
       stacks lag 42 deg at the loop's 400 kHz crossover. The follower's sink raises the channel's
       power at tt from 0.231 to 0.303 mW.
     - discharge_startup row (at most 5 us, every corner) and startup_switch_off row (the switch's
       current at the end of the run, within 50 pA).
   * - 3
     - At 16 trigger phases of (k + 0.8) T/16 the held voltage in range 0 stepped by 0.05 to 0.14
       LSB where the interval crosses 1.5T, as if a charge that contains the falling clock edge got
       0.2 fC more.
     - minor
     - None in the circuit. The step is an error of ngspice's time-step control while the charge
       path settles, which the falling edge's extra time points make smaller. It falls to 0.003 LSB
       at reltol 1e-6, where phases on either side of the edge end their charges 0.002 fC apart
       (doc/failures.rst, "Held-voltage step at 1.5 periods came from the time-step control", runs
       on commit aa32601). The inl bench takes the trigger's place in each sixteenth as its
       phase_fraction parameter.
     - inl and inl_fine rows, which include the error; the failure note.
   * - 4
     - The CI's simulations took about 390 core-minutes, and a host with two cores must finish CI
       within 120 minutes. Removing the kit cells' whole cost would give at most a 2.1 times cut.
     - serious
     - The profile of a conv run, the settings that cut it and their accuracy are in
       doc/simulation.rst: the code and valid pins without kit buffers, KLU, and longer step caps
       where the clock edges leave the steps long. A conv run at tt takes 502 s of CPU against 796
       s for the landed deck, started together on the same host.
     - the clean-clone CI run under ``taskset -c 0,1`` named in the README.
   * - 5
     - A start-up aid for ndis that senses ndis and stops at a level would have to stop within 1 to 3
       mV of it at every corner and sample; one that stops short leaves Idis 12 to 18% low for
       microseconds, and one that stops above the level keeps raising Idis.
     - serious
     - The start-up switch ends by time, from the supply ramp, and the loop of finding 2 settles the
       rest. The switch's current after start-up is 0.0036 pA at worst (ff_hot, commit 40b242f).
     - startup_switch_off row at every corner.

Found in the noise post
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise post clipped every spectrum at 0.6 MHz, the ramp window's first null, dropping most
       discharge white noise: 7.59 ps where 11.23 ps holds (tt).
     - moderate
     - Integrate from 1 kHz.
     - noise row; tests of the noise post.
