Simulation cost
===============

The channel benches simulate the whole channel in ngspice: the extracted core (136 transistors, 10
of them dummies, and 358 capacitors), the window's kit cells (180 transistors), the bias generator,
the comparator, the control's switch buffers and the control itself in d_cosim. Almost all of the CI
time goes into these benches, and most of it into conv, which runs at three corners and over ten
mismatch samples, and into the model bench, which repeats conv's eight conversions at each corner.

Profile of a conv run
---------------------

The profile was taken on the landed commit 0e67a95 with ngspice's ``rusage all`` and ``option``
after the transient, on a copy of the deck that signoff wrote for conv at tt, with chg, dis and arm
saved as well to tell the phases apart. Other runs shared the 8-core host. The run took 81,236
accepted and 2,426 rejected time points and 262,599 Newton iterations (3.2 a point), in 940 s of
analysis time, which is 11.6 ms a point. The options in force were reltol 1e-3 (the deck's), trtol 7
(``set xtrtol=7``), method gear, maxord 2, abstol 1e-12, vntol 1e-6, chgtol 1e-14 and the Sparse 1.3
solver.

.. list-table:: Time points of the landed conv run at tt, by phase
   :header-rows: 1

   * - Range
     - Phase
     - Clock periods
     - Points
     - Points a period
     - Share
   * - 1
     - charge
     - 6.0
     - 597
     - 99
     - 0.7%
   * - 1
     - hold
     - 23.9
     - 1,468
     - 61
     - 1.8%
   * - 1
     - ramp
     - 806
     - 37,016
     - 46
     - 45.6%
   * - 1
     - idle
     - 123
     - 8,724
     - 71
     - 10.7%
   * - 0
     - charge
     - 6.1
     - 441
     - 72
     - 0.5%
   * - 0
     - hold
     - 23.7
     - 1,047
     - 44
     - 1.3%
   * - 0
     - ramp
     - 825
     - 23,176
     - 28
     - 28.5%
   * - 0
     - idle
     - 230
     - 8,767
     - 38
     - 10.8%

Charge runs while chg is high, hold from the fall of chg to the rise of dis, ramp while dis is high,
and idle is everything else (reset, DONE, SETTLE, the range settle and the armed wait). The idle
phase is dear while the channel is armed, because the window clocks its replica flip-flop, its
clear pulse, FF1 and FF2 on every edge.

Of the analysis time, loading the devices took 72.7%, the matrix factorisation 13.5%, the solve 4.3%
and the truncation error 3.3%. Device evaluation grows with the transistor count, and the channel
had 428 transistors: the window's kit cells 180 (42%), the extracted core 136 (32%), the control's
kit buffers 72 (17%), the bias generator 29 and the comparator 11. These shares are an estimate from
the counts, since ngspice does not split the load time by device. Nine of the twelve buffers drove
only the code and valid pins.

In the ramp every clock edge costs about 13 points, whatever the tolerances. The clock source has
a breakpoint at each end of its 100 ps edge, ngspice restarts at each breakpoint with a step a tenth
of the last one, and the step can only double from there: 4 points cross the edge and 9 more grow
the step from 8 ps to about 2 ns. Between the edges the 1 ns step cap of the deck set the step, 14
points a range-1 period, which made range 1 the dearer range.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Setting
     - Benches
     - Reason
   * - The code and valid pins are driven by the control's output bridge, without kit buffers
     - every channel bench
     - they feed no analog block, and their 54 transistors were an eighth of every device
       evaluation; the three buffers that drive the switches stay
   * - ``.option klu``
     - conv (and the model bench's conversions, which run the conv deck), tac, settle, discard,
       abort, inl, window
     - KLU factors the channel's matrix in about half the time of Sparse 1.3 and takes the same time
       points; the noise bench keeps the default solver, because KLU breaks .noise
   * - Step cap 4 ns in place of 1 ns
     - conv and the model bench's conversions
     - a range-1 ramp period takes 32 points in place of 46; a larger cap gains nothing, since the
       step has only grown to about 4 ns when the next edge comes
   * - Step cap 1.5 ns in place of 0.5 ns
     - tac, settle, discard, abort
     - a range-0 period takes 4 points fewer; 3 ns gave the same count
   * - Step cap 200 ps in place of 50 ps
     - window
     - each of its 47 transients is 28.5 ns long, so the cap set much of the count
   * - The trigger offset is stepped with ``alter`` on the trigger source, in place of
       ``alterparam`` and ``reset``
     - window
     - a reset reads and expands the netlist again, about 2 s of each 10 s transient; the sources
       and the offsets are the same
   * - The charge time is stepped with ``alter`` on the steering source, and the step cap is 15 ps
       in place of 10 ps (``tran 15p 60n`` in place of ``tran 10p 60n``)
     - core
     - with a 10 ps cap each of the 16 transients took about 6,000 points; a run took 2.6 to 2.9
       minutes in place of 4.5 to 5, with four runs sharing the host; 20 and 25 ps moved the
       voltages more (below)
   * - The range and the steering windows are set with ``alter`` on their sources, in place of
       ``alterparam`` and ``reset``
     - gain
     - two resets a run in each of its 30 samples; the windows are the same

The landed settings stay as they were: ``set xtrtol=7`` in every deck with XSPICE devices, reltol
1e-3 in the code benches and 1e-4 in inl and the configuration, and method gear.

These were tried and not taken, each on the tac bench at tt against the landed tac deck (code 140,
held voltage 367.04 mV above the replica):

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Result
   * - ``.option bypass=1``
     - same count, 27% less CPU
     - code 142, held voltage 2.1 mV (1.1 LSB) low and ramp slope 1.5% low; at reltol 1e-4 still
       code 141
   * - method trap
     - 9% fewer
     - code 141, held voltage 1.2 mV high
   * - ``.option minbreak=150p``, which merges the two breakpoints of each clock edge
     - 12% fewer
     - code 150, because it also merges the bridges' event times
   * - ``set xtrtol=10`` or ``14``
     - 4% or 9% fewer
     - code 140, held voltage 0.5 or 0.1 mV low; tried again after attempt 2 on copies of the
       decks of that run with signoff's start-up file: at ss_cold conv's range-0 code at k = 10
       moved by two (165 to 163) and its run took 214,500 iterations against 226,233 but no less
       time (723 s against 717 s); at tt abort's code moved from 139 to 140, while tac, settle and
       discard kept their codes with 9 to 11% fewer iterations
   * - ``abstol=1e-10`` or ``vntol=1e-5``
     - 2% or 1% fewer
     - code 140

Bypass skips the evaluation of a device whose terminal voltages have moved less than reltol, and
that was the cheapest way to stop evaluating the kit cells that sit still through a ramp. It also
skips the slowly moving analog devices, so it is left off.

Accuracy
--------

Each change was checked on the landed circuit (commit 0e67a95 and the same circuit with the new
settings) at tt and ss_cold, with ``signoff sim`` on the extracted core, mismatch samples off.
"Before" is the landed deck, "after" is the deck with every change above.

.. list-table:: conv codes, range 0 then range 1, k = 15, 10, 5, 0
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 80 121 161 203, 75 116 157 198
     - equal
   * - ss_cold
     - 81 122 163 203, 74 115 155 196
     - 81 122 162 203, 74 115 155 196

At ss_cold the range-0 code at k = 5 moved by one. In the landed run its trip crossed half the
supply 128 ps before the rising clock edge that samples it, too late for the synchroniser at that
edge, and in the new run 532 ps before it. The trip moved 404 ps, 0.065 of a count of ramp. The
other range-0 trips moved less than 10 ps, the range-1 trips up to 0.61 ns (0.024 of a 25 ns count),
and each of the seven lies more than 4 ns from the edge that samples it. The trips come from copies
of the two ss_cold decks with the comparator output saved as well.

.. list-table:: other figures at tt, before and after
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - inl, 16 held voltages at tt and at ss_cold
     - 479.77 to 254.83 mV (tt), 534.73 to 287.69 mV (ss_cold)
     - every one equal to the printed 0.01 mV (0.005 LSB)
   * - tac
     - code 140, 0.23057 mW
     - code 140, 0.23051 mW
   * - settle, discard, abort
     - codes 136 and 136, 136, 140
     - equal
   * - model
     - transistor codes 80 121 162 203, 75 116 157 198, error 0 LSB
     - equal
   * - window
     - boundary 6.9793 ps, band 10.004 ps
     - 6.9871 ps, 10.004 ps

Power lost 0.06 uW with the output buffers, which switched the code pins from vdd.

The changes of the second pass (the ``alter`` loops of window, core and gain, and core's step cap)
were checked with ``signoff sim`` of the new decks against the run folders of attempt 1 (commit
ab25127), and with copies of the core deck for the caps that were not taken:

.. list-table:: Second pass, before and after
   :header-rows: 1

   * - Bench
     - Before (attempt 1)
     - After
   * - window, tt and ss_cold
     - boundary 6.9871 and -3.2540 ps, band 10.004 and 0 ps
     - equal
   * - gain, 30 samples at tt
     - every figure of every sample
     - equal
   * - core at tt, 16 held voltages
     - 251.480 to 476.553 mV, INL 0.00693 LSB
     - 0.007 to 0.014 mV higher (at most 0.007 LSB of 1.875 mV), INL 0.00699 LSB
   * - core at ss_cold, 16 held voltages
     - 278.235 to 525.471 mV, INL 0.0348 LSB
     - 0.030 to 0.031 mV lower (0.015 LSB of 2.06 mV), INL 0.0348 LSB

With ``alter`` alone, at the 10 ps cap, the core voltages were equal to within 0.002 mV at both
corners. A 25 ps cap moved them 0.016 mV at tt but 0.115 mV (0.056 LSB) at ss_cold, and a 20 ps cap
moved one of them by 0.03 mV at tt and tripled the INL there (0.0236 LSB); neither was taken. The
inl bench keeps its ``alterparam`` and ``reset``: without a reset the control in d_cosim did not
convert again after the first transient (825 points in place of 1,952), because it keeps its state
and its time from one transient to the next.

Result
------

The landed conv deck and cells and the new ones ran side by side at tt, started together on the same
host, each on a core of its own while other runs shared the machine. The landed run took 823 s of
CPU and the new one 484 s, 1.7 times less. In an earlier pair, with more runs sharing the host, they
took 796 s and 502 s. The new run takes 64,331 accepted points in place of 81,236 and 229,240
Newton iterations in place of 262,599 (3.6 a point, since the longer steps need more). Loading the
devices takes 1.61 ms an iteration in place of 2.23 ms, and the factorisation 59 s in place of 103
s. A range-1 ramp period now takes 32 points and a range-0 one 25.

The review's host took 1,161 s of CPU for the landed conv run at tt, with the same 81,236 points,
so this host runs the landed deck about 1.4 times as fast as that one.

Two-core CI run
---------------

The proof that CI lands on a host with two cores is a clean clone run by ``.ci/run`` under ``taskset
-c 0,1``, with an empty HOME. Attempts 1 to 3 ran with CI=true on the 8-core host of this page, all
on 2026-12-21:

- Attempt 1, commit ab25127, exited 0 after 150 minutes (``make check`` 149). From its 42nd to its
  65th minute a second clean-clone run shared the host on two other cores and was then stopped, and
  the conv runs of that span took 9 to 10 minutes against 8.7 before.
- Attempt 2, commit 66288e5 (with the second pass of the tables above), exited 0 after 149 minutes (``make check``
  148), with nothing else on the host but one 9 s deck at its 64th minute.
- Attempt 3, commit 6e1542e (attempt 2 with the core and gain benches' parameters written once, and
  notes), exited 0 after 164 minutes (``make check`` 164). From its 13th to its 104th minute, design
  runs of the drawn comparator and bias generator shared the host, pinned to cores 2 to 7 with one
  thread a run (layout scripts, DRC, LVS and ngspice runs of single benches).

All three ended SIGNOFF OPEN for signoff/tac.toml (every row met, the compensation fault not caught)
and SIGNOFF PASS for signoff/tac_core.toml, against the 110 minutes allowed, and every figure of the
tac table was the same in all three. The simulation runs of both configurations, fault reruns
included, add up to 290 core-minutes in attempts 1 and 2 and 321 in attempt 3.

Attempt 4 ran on another 8-core host, with the drawn comparator and bias generator and their own
configurations. A clean clone of commit 45d9948 run by ``.ci/run`` on all eight cores took 17
minutes (``make check`` 17) and 113.5 core-minutes, and conv at tt took 229 s. A second clean clone
of the same commit under ``taskset -c 0,1`` with an empty HOME then exited 0 after 55 minutes
(``make check`` 54), with 104.8 core-minutes and conv at tt in 198 s, while nothing else ran on
the host but file edits and short reads of the first run's folders.
Both runs ended SIGNOFF OPEN for signoff/tac.toml (every row met, the compensation fault not
caught) and SIGNOFF PASS for the three drawn blocks' configurations, with the same figures in every
table. The two-core proof is met on this host. The circuit did not get cheaper: conv at tt took 490
to 659 s on the host of attempts 1 to 3 before the comparator and bias were drawn, so this host runs
the benches about 2.5 times as fast or more.

.. list-table:: Core-minutes by bench, summed from the run folders (``make budget``)
   :header-rows: 1

   * - Bench
     - Runs
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - 45d9948, 8 cores
     - Attempt 4
   * - conv
     - 13
     - 128.3
     - 145.9
     - 138.5
     - 47.6
     - 43.5
   * - model
     - 3
     - 41.3
     - 36.3
     - 42.8
     - 16.5
     - 14.9
   * - window
     - 3
     - 24.2
     - 19.8
     - 29.2
     - 8.1
     - 8.1
   * - inl
     - 3
     - 15.8
     - 14.8
     - 21.2
     - 7.8
     - 6.5
   * - core
     - 3
     - 13.5
     - 9.8
     - 7.6
     - 3.8
     - 4.1
   * - settle
     - 3
     - 13.2
     - 13.3
     - 15.3
     - 5.3
     - 4.2
   * - discard
     - 3
     - 12.3
     - 14.9
     - 17.4
     - 5.0
     - 4.4
   * - abort
     - 3
     - 9.6
     - 6.9
     - 9.6
     - 3.0
     - 2.7
   * - rampstart
     - 3
     - 8.9
     - 8.2
     - 11.9
     - 4.4
     - 4.6
   * - tac
     - 4
     - 6.1
     - 5.6
     - 7.4
     - 2.8
     - 2.1
   * - flow
     - 1
     - 4.7
     - 3.6
     - 3.8
     - 2.0
     - 1.8
   * - steer
     - 4
     - 4.6
     - 3.8
     - 8.3
     - 2.4
     - 2.6
   * - gain
     - 30
     - 3.0
     - 3.2
     - 3.8
     - 1.6
     - 1.7
   * - idis
     - 6
     - 2.2
     - 1.7
     - 2.4
     - 0.7
     - 1.0
   * - startup
     - 3
     - 1.8
     - 1.7
     - 1.5
     - 1.0
     - 1.0
   * - stab
     - 6
     - 0.6
     - 0.6
     - 0.6
     - 0.3
     - 0.3
   * - ctrl
     - 2
     - 0.2
     - 0.1
     - 0.2
     - 0.1
     - 0.1
   * - noise
     - 1
     - 0.1
     - 0.1
     - 0.0
     - 0.0
     - 0.0
   * - bias
     - 3
     - not run
     - not run
     - not run
     - 1.1
     - 1.2
   * - comp
     - 3
     - not run
     - not run
     - not run
     - 0.0
     - 0.0
   * - total
     - 100
     - 290.4
     - 290.3
     - 321.2
     - 113.5
     - 104.8

The second pass took window from 24.2 to 19.8 core-minutes and core from 13.5 to 9.8, but the host
ran slower through most of attempt 2. conv at tt took 490 s in its 9th to 17th minute (524 s in
attempt 1), and its ten mismatch runs 571 to 855 s each, where the first two of attempt 1 took 518
s. The tac bench's operating-point deck, which reads and expands the netlist and solves one
operating point, took 8.8 s on a spare core at the 64th minute of attempt 2 and 6.2 s two hours
before. Steal time stayed under 0.2% when it was read, so the slower runs do not show as time taken
from this machine; they are counted as they came.

In attempt 3 conv at tt took 659 s in its 12th to 23rd minute, and its ten mismatch runs 478 to 778 s
each, while the design runs of the next issue shared the host. conv came to 138.5 core-minutes
against 145.9 in attempt 2, and the other benches to 182.7 against 144.4. The attempt is counted as
it came, and it is not a measure of this host alone.

conv and the model bench take three fifths of the time. Both convert eight times at every corner, and
conv does so for ten mismatch samples as well. In those runs the time follows the clock: every edge
costs about 13 points through the source's breakpoints, every transistor is evaluated at every
iteration (the section below), and while the channel is armed the window's replica flip-flop, clear
pulse, FF1 and FF2 switch on every edge. The window's 180 kit transistors are 46% of the 393
transistors of a channel bench. The settings that would cut the rest (bypass, trap, merged
breakpoints, looser truncation) moved codes or held voltages, and a window gate that keeps the
flip-flops still while armed costs more in added transistors than it saves (below).

Where a channel run spends its iterations
-----------------------------------------

After attempt 1 the tac deck that signoff wrote for tt in that run was run again by phase, with
``rusage`` after each transient and the kit's compatibility mode of the signoff runs (``set
ngbehavior=hsa``), on cores 2 to 7 of the host while cores 0 and 1 stayed free. The deck converts
once in range 0: the trigger comes 16.5 periods after time zero and the run stops 250 periods
later. The whole run took 8,106 points and 32,617 Newton iterations. Five shorter copies, stopped
at 103, 120, 270, 700 and 1,140 ns, close to the ends of the phases, split them:

.. list-table:: The tac run at tt by phase
   :header-rows: 1

   * - Phase
     - Periods
     - Points
     - Iterations
     - Iterations a point
   * - reset and armed wait, to the trigger
     - 16.5
     - 755
     - 3,801
     - 5.0
   * - charge
     - 2.7
     - 208
     - 1,189
     - 5.7
   * - hold
     - 24
     - 650
     - 2,444
     - 3.8
   * - ramp
     - 139
     - 3,507
     - 10,953
     - 3.1
   * - done, settle and armed wait, to the end
     - 83
     - 2,986
     - 14,230
     - 4.8

The ramp costs 78 iterations a period and the armed wait after it 171. In a copy whose window took
its clock from a source held low after the ramp (the rest of the channel still clocked), the run
took 24,333 iterations in place of 32,617, and the last phase 5,946 in place of 14,230: the
window's clocking while armed is 58% of that phase. In a copy whose window saw no clock during the
ramp only, the run took 30,851 iterations, 5.4% fewer, so the clock pin of the gated window costs
little in the ramp.

Two changes of the window were tried on copies of the same deck and not taken:

.. list-table::
   :header-rows: 1

   * - Change
     - Iterations, points, analysis time
     - Why not taken
   * - A second gate that opens the window's clock only from the trigger on: the clock passes the
       present gate, a dlygate4sd3 delay and a latch clock gate (dlclkp) opened by trig, chg,
       first or stop, and the trigger passes a matching delay and latch gate
     - 29,322 (10% fewer), 7,679, 70 to 75 s against 66 to 77 s
     - the delay and the latch still switch on every edge while armed, and the 52 added transistors
       are evaluated at every iteration of every phase, so a conversion gains almost nothing
   * - The clock on the lower transistor of the clock gate, the trigger likewise on its gate
     - 35,514 (9% more)
     - more iterations

After attempt 2 the model bench was also tried with its eight transistor conversions taken from one
run of the conv deck as conv runs it (range 1, then range 0 after the range change) in place of one
run a range from reset. Its model row stayed met at 1 LSB at tt, ss_cold and ff_hot, but at tt the
one run took 64,480 points against 27,064 and 33,685 for the two, because it also holds the range
settle and the second clock's start. It was not taken.

With bypass off, every device is evaluated at every iteration, switching or not, so the count of
devices sets the cost of an iteration. A copy of the tac deck with a second window on the same
inputs (180 more transistors, its outputs loaded only by wire capacitors) ran 148 s in place of 101
s, with the same iterations, in the kit's compatibility mode. The kit's mode also keeps only the model bin that each
transistor uses (279 MB in place of 369 MB); without it the same deck ran in 69 s in place of 82 s,
with the same points and iterations, but the mode is the kit's and signoff's, and stays.

The host's own speed moves by up to a factor of two over hours. The tt decks of abort, settle and
discard took 206, 254 and 212 s in attempt 1, 107, 178 and 173 s when run again on three spare
cores at once between the two attempts, and 133, 219 and 316 s in attempt 2.

Settings of the first profile
-----------------------------

The first profile, on commit 4d71e69 with the schematic core, gave the settings that the decks still
carry. It found that ngspice cuts trtol from 7 to 1 whenever a deck holds XSPICE devices (the run
log says "Reducing trtol to 1 for xspice 'A' devices"), and that in conv the 160 MHz clock ran from
time zero and forced short steps all through range 1. Its tac run took 72 s and its conv run 923 s.

Changes of the first profile
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

On that schematic a 2 ns step cap in conv gave 16% fewer points but no shorter run, so conv kept 1
ns then. It is 4 ns now, for the reasons above.

The window bench now loads chg with the core itself, which made each of its transients several
times slower. Its trigger steps cover 200 ps on either side of the edge in place of 400 ps, since
the window_boundary row bounds the boundary at 100 ps, and its step cap was 50 ps in place of 20 ps (200 ps now).
At tt the boundary came out at 6.98 ps with either cap and the band at 10 ps, and a corner takes
about 4.3 minutes.

Their accuracy
~~~~~~~~~~~~~~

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
