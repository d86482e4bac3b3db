Simulation cost
===============

The channel benches simulate the whole channel in ngspice: 341 transistors, of which 180 are in
the window's kit cells and 72 in the control's kit buffers, the control itself in d_cosim, and 1874
circuit equations. Almost all of the CI time goes into them, and most of that into conv, which runs
at three corners and over ten mismatch samples.

Profile
-------

The profile was taken on the landed commit 4d71e69 with ngspice's ``rusage all`` after the
transient, on copies of the decks that signoff wrote for the tac and conv benches at tt, on 8 cores
with other runs sharing the machine. Every figure below comes from those runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Accepted points
     - Rejected points
     - Newton iterations a point
     - CPU time
   * - tac, landed settings
     - 1.67 us
     - 24,694
     - 6,463
     - 3.26
     - 72 s
   * - conv, landed settings
     - 30.75 us
     - 238,288
     - 38,466
     - 2.88
     - 923 s

A point takes about 2.3 ms in tac and 3.3 ms in conv (counting rejected points). Of the tac run's 72 s, 50 s (70%) is device evaluation, 11 s (15%)
the matrix factorisation, 5 s the solve and 2 s the truncation error. Device evaluation scales with
the transistor count, so three quarters of it is spent in the kit cells of the window and the
control's buffers, which are static through most of a conversion.

The points follow the clock. In the range-0 ramp of the tac run, 83.5 points are accepted a clock
period, and 68 of them fall within T/8 after a rising or a falling clock edge: the 100 ps edges
through 1 kOhm into the window's clock gate and the control's input bridge, with the bridge events
at the same instants. Between edges the 0.5 ns step cap of the deck sets the step. Before the
trigger, while the window's flip-flops are clocked, a period takes 178 points. The comparator trip
and the window's decision are single events that cost a few tens of points each.

Two causes made the steps short:

- ngspice cuts trtol from its default of 7 to 1 whenever a deck holds XSPICE devices, so the
  truncation error limit is seven times tighter in every channel bench than in an analog deck. The
  run log says so ("Reducing trtol to 1 for xspice 'A' devices"), and ``set xtrtol`` is the only way
  to give the default back.
- In conv the 160 MHz clock of range 0 ran from time zero and was only switched to the clock pin
  later, so its edges forced short steps all through range 1: 117 points a 25 ns period, in bursts
  every 3.125 ns. With the landed tolerances range 1 took 167 points a period and range 0 72.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Setting
     - Benches
     - Reason
   * - ``set xtrtol=7`` before the transient
     - tac, inl, conv, settle, discard, abort
     - gives back ngspice's default truncation tolerance
   * - ``.option reltol=1e-3`` (the landed 1e-4 stays in signoff/tac.toml)
     - tac, conv, settle, discard, abort
     - their figures are codes, counts and power, which it does not move (table below); inl keeps
       1e-4, because 1e-3 moved its held voltages by up to 0.35 LSB
   * - The fast clock starts two of its periods before the clock switch
     - conv
     - the clock at the pin is unchanged, edge for edge

A larger step cap (2 ns in conv) gave 16% fewer points but no shorter run, so conv keeps 1 ns.

The window bench now loads chg with the core itself, which made each of its transients several
times slower. Its trigger steps cover 200 ps on either side of the edge in place of 400 ps, since
the window_boundary row bounds the boundary at 100 ps, and its step cap is 50 ps in place of 20 ps.
At tt the boundary came out at 6.98 ps with either cap and the band at 10 ps, and a corner takes
about 4.3 minutes.

Accuracy
--------

Each setting was checked on the landed circuit (commit 4d71e69) against the landed settings, at tt
and ss_cold, from the same decks. "Before" is the landed setting, "after" is the new one.

.. list-table:: conv codes, range 0 then range 1, k = 0, 5, 10, 15
   :header-rows: 1

   * - Corner
     - Before
     - xtrtol 7 and reltol 1e-3
     - also the fast clock start and the shorter slots
   * - tt
     - 194 155 115 75, 190 150 110 70
     - equal
     - equal
   * - ss_cold
     - 195 157 117 78, 189 150 110 71
     - equal
     - equal

.. list-table:: inl held voltages, largest difference of the 16 from the landed settings
   :header-rows: 1

   * - Corner
     - xtrtol 7 (kept)
     - reltol 1e-3
     - both
   * - tt
     - 0.035 LSB
     - 0.037 LSB
     - 0.21 LSB
   * - ss_cold
     - 0.046 LSB
     - 0.11 LSB
     - 0.35 LSB

Slots ten cycles shorter in conv (128 t/T + 35 cycles) kept every code at tt and ss_cold on the
landed circuit, but on the extracted core one mismatch sample left only four cycles from valid to
the next trigger, the trigger came before the control had re-armed, and a conversion was lost. The
slots stay at 128 t/T + 45 cycles.

The tac bench at tt gave code 134 and 0.2264 mW with every combination of the two tolerances, and
settle and discard at tt gave the same codes and counts before and after (130, 130 and 130).

Result
------

With the new tolerances, the fast clock start and the shorter slots, the conv run at tt took 242 s
of CPU for 77,828 accepted and 1,803 rejected points (3.1 Newton iterations a point), against 923 s
for 238,288 and 38,466 with the landed settings: 3.8 times faster. The slots that stay add about 5%
to that. Range 1 now takes 50 points a period, of which 43% sit at the 1 ns
step cap, and range 0 takes 31. The tac run takes 27 s against 72 s.

In the clean-clone run of `.ci/run` on commit 89dc973, with the drawn core and the new benches,
the simulation runs added up to 176 core-minutes (111 of them conv) and CI took 25.2 minutes of
wall time on 8 cores. The README breaks that down by bench.

Cost of the CI run of 3542f4e
-----------------------------

The clean-clone run of ``.ci/run`` on commit 3542f4e took 57 minutes on 8 cores (exit 0), of which
``signoff run signoff/tac.toml`` took about 51 and pytest with the co-simulation build about 2. The
host ran every bench about twice as slowly as the host of the run of 89dc973 (25 minutes): the tac
bench took 3.3 core-minutes a run against 1.3 on the same deck. The simulation runs of
signoff/tac.toml add up to 389 core-minutes, summed from each run folder's deck to its last file, and
the whole run used 397 CPU minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - conv
     - 13
     - 212
   * - model
     - 3
     - 52
   * - inl
     - 3
     - 25
   * - window
     - 3
     - 23
   * - settle
     - 3
     - 18
   * - discard
     - 3
     - 17
   * - abort
     - 3
     - 14
   * - tac
     - 3
     - 10
   * - rampstart
     - 3
     - 7
   * - steer
     - 4
     - 5
   * - flow
     - 1
     - 4
   * - startup, idis, stab, ctrl, noise
     - 11
     - 2

That is over the 30 minutes and 240 core-minutes aimed at, within the 120 minutes allowed. The model
bench adds three conversion runs of conv's size, as its comparison needs, and conv over ten
mismatch samples remains the largest part.
