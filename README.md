# circa-stamp

circa-stamp is a time-to-amplitude converter channel with Wilkinson single-slope read-out on SKY130.
It is the fine-time stage under a SPAD matrix in a TOF-PET detector. A photon trigger starts a 64 uA
charge current into a 1.6 pF MIM capacitor, and the second clock edge after the trigger stops it. A
current 128 times smaller then ramps the capacitor back to its start level while a counter runs on
the same clock, so the interval is stretched 128 times and read out as an 8-bit code.

The charge source is never switched off. It is steered either into the capacitor or into a
diode-connected nfet_01v8_lvt replica that sits at the reset level, so its regulated cascode never
collapses and every charge starts from a settled current. The discharge source is steered the same
way between the capacitor and the replica.

| Range | Clock | Full scale | Charge | Discharge | LSB |
|---|---|---|---|---|---|
| 0 (rng low) | 160 MHz | 12.5 ns | 64 uA | 0.5 uA | 48.8 ps |
| 1 (rng high) | 40 MHz | 50 ns | 16 uA | 0.125 uA | 195 ps |

The measured interval lies in the upper half of the range (T to 2T). The code is the count of ramp
clock edges less a pedestal of 64, so intervals from T to 2T land near codes 64 to 192.

## Block diagram

```
 trig ──►┌────────────┐ chg ┌──────────┐ src ┌──────────┐
 clk ───►│ tac_window │────►│tac_steer │◄────│ tac_isrc │◄── pbias, vxref, rng
 arm ───►│ kit cells  │     │ PMOS pair│     │ 4 x 16 uA│
 rst_req►│            │     └─┬──────┬─┘     └──────────┘
 rst_n ─►│            │       │cap   │rep (lvt replica load)
         └─┬────────┬─┘   ┌───┴──────┴───┐   ┌──────────┐
      stop │  rstcap└────►│ tac_cap      │◄──│ tac_idis │◄── ndis, vcasn, rng, dis
           │              │ 1.6 pF + rst │   │4 x 125 nA│
           │              └───┬──────┬───┘   └──────────┘
           │               cap│      │rep
           │              ┌───┴──────┴───┐
           │              │ tac_comp     │── trip
           │              └──────────────┘     │
           ▼                                   ▼
 ┌──────────────────────────────────────────────────────┐
 │ tac_ctrl (SystemVerilog, d_cosim with Verilator)      │──► code[7:0], valid
 └──────────────────────────────────────────────────────┘
 ibias ──► tac_bias ──► pbias, vxref, nbias, ndis, vcasn
```

## Results

The tables are the specification tables of `signoff run` in the clean-clone run of `.ci/run` on
commit 6e1542e under `taskset -c 0,1` (2026-12-21, attempt 3 of the two-core proof, 164 minutes,
SIGNOFF OPEN for signoff/tac.toml with every row met and the compensation fault not caught, SIGNOFF
PASS for signoff/tac_core.toml). Every figure of both tables is the same as in attempt 2 (commit
66288e5), and every figure of signoff/tac.toml's table as in attempt 1 (commit ab25127); the drawn
core's INL moved in the fifth digit from attempt 1 to 2 with its bench's 15 ps step cap. The datasheet
(doc/datasheet.rst) gives the figures of the earlier run of commit 3542f4e corner by corner, with the
timing of a conversion and the curves. Every transistor row of the channel runs on
the extracted netlist of tac_core (capacitance only), with tac_bias, tac_comp, tac_window and the
control's buffers from their schematics, which carry junction areas and estimated wire loads. In
that run signoff's status text reads "met on the schematic" for these rows although the core is
extracted. Here signoff's Where column is named Corner, and the Where column says what each row ran
on: the extracted core, the model, the control's RTL in Icarus around the model, or the control
routed by the stock flow. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, low MIM) and
ff_hot (1.98 V, 70 C, high MIM), the slope-ratio mismatch row has 10 fixed-seed samples at tt, and
the gain spread row 30.

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status | Where |
|---|---|---|---|---|---|---|---|---|
| Code error of one range-0 conversion at 1.5 clock periods, typical | at least -16, at most 16 | 13 | LSB | tt | 13 | 13 | met | extracted core |
| Code error of one range-0 conversion at 1.5 clock periods | at least -40, at most 40 | 16 | LSB | ss_cold | 9 | 16 | met | extracted core |
| Analog channel power, range 0, 1.8 V, 27 C | at most 0.6 | 0.30297 | mW | tt | 0.30297 | 0.30297 | met | extracted core |
| INL, range 0, end-of-charge voltage, gain and offset fitted, no trim | at most 2 | 0.10075 | LSB | ss_cold | 0.025328 | 0.10075 | met | extracted core |
| INL, range 0, end-of-charge voltage (stretch) | at most 0.5 | 0.10075 | LSB | ss_cold | 0.025328 | 0.10075 | met (stretch) | extracted core |
| Smallest code step between the four full conversions, both ranges | at least 1 | 40 | LSB | tt | 40 | 41 | met | extracted core |
| Code slope ratio, range 0 over range 1, no trim | at least 3.88, at most 4.12 | 4.029 |  | ss_cold | 4 | 4.029 | met | extracted core |
| Code slope ratio, range 0 over range 1, fixed-seed mismatch | at least 3.88, at most 4.12 | 4.0394 |  | tt sample 4 | 3.9808 | 4.0394 | met | extracted core |
| Full-scale conversion time, range 0 | at most 2 | 1.7712 | us | ss_cold | 1.7246 | 1.7712 | met | extracted core |
| Full-scale conversion time, range 1 | at most 7.5 | 6.9028 | us | ss_cold | 6.7971 | 6.9028 | met | extracted core |
| Input-referred timing noise, range 0, estimate from .noise | at most 15 | 11.226 | ps | tt | 11.226 | 11.226 | met | extracted core, comparator and bias (noise run below) |
| Phase margin of the regulated-cascode loop, both ranges, both ends of the ramp | at least 45 | 90.301 | deg | ss_cold | 90.301 | 95.988 | met | extracted core |
| Supply ramp to charge current within 1% of final | at most 2 | 1.7032 | us | ss_cold | 1.6595 | 1.7032 | met | extracted core |
| Model against transistors, four full conversions in each range | at most 1 | 1 | LSB | tt | 0 | 1 | met | model and extracted core |
| DNL on the model (stretch) | at most 0.3 | 0.030468 | LSB | ff_hot | 0.024 | 0.030468 | met (stretch) | model |
| Self-checking control bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.5038 | ns | tt | 0.5038 | 0.5038 | met | routed control |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2077 | ns | tt | 0.2077 | 0.2077 | met | routed control |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed control |
| First range-0 code after a change from range 1, against a settled code at the same interval | at least -1, at most 1 | 1 | LSB | ss_cold | 0 | 1 | met | extracted core |
| Valid pulses from a trigger in the first cycle after arming | at most 0 | 0 |  | tt | 0 | 0 | met | extracted core |
| Stops raised by the trigger in the arming cycle, so the discard case really ran | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core |
| Window decision boundary after the clock edge | at least -100, at most 100 | 17.199 | ps | ff_hot | -3.254 | 17.199 | met | extracted core |
| Valid pulses from a conversion aborted by rst_n in the ramp | at most 0 | 0 |  | tt | 0 | 0 | met | extracted core |
| Capacitor against the replica before the next charge, after a reset in the ramp | at most 0.98 | 3.2128e-05 | mV | ff_hot | 8.548e-07 | 3.2128e-05 | met | extracted core |
| Code error of the conversion after a reset in the ramp | at least -40, at most 40 | 16 | LSB | ss_cold | 10 | 16 | met | extracted core |
| Charge current at the corner's ramp top against the start of the measured half | at least -0.5, at most 0.5 | 0.30931 | % | ss_cold | 0.021223 | 0.30931 | met | extracted core |
| Charge current at the ramp top against the start of the measured half, slow at 70 C | at least -0.5, at most 0.5 | 0.32702 | % | ss_cold temp=70 | 0.32702 | 0.32702 | met | extracted core |
| Discharge current of range 0 over range 1, against 4, over the real ramp | at least -0.2, at most 0.2 | 0.010079 | % | ss_cold | -0.0052119 | 0.010079 | met | extracted core |
| Discharge current change over the range-0 ramp | at least -0.3, at most 0.3 | -0.019793 | % | ff_hot | -0.019793 | 0.013135 | met | extracted core |
| Discharge current change over the range-1 ramp | at least -0.3, at most 0.3 | 0.050015 | % | ff_hot | 0.02203 | 0.050015 | met | extracted core |
| Growth of the ramp-start loss with the held level, range 0 less range 1 | at least -0.1, at most 0.1 | 0.058592 | % | ff_hot | -0.047854 | 0.058592 | met | extracted core |
| Charge over discharge current, range 0, spread over fixed-seed mismatch | at most 0.007 | 0.0056907 |  | tt, sigma/mean of 30 samples | 0.0056907 | 0.0056907 | met | extracted core |
| Supply ramp to discharge current within 1% of final | at most 5 | 3.4409 | us | ss_cold | 2.8011 | 3.4409 | met | extracted core |
| Current of the discharge bias start-up switch at the end of the start-up run | at least -50, at most 50 | -0.0035649 | pA | ff_hot | -0.0035649 | -1.7334e-07 | met | extracted core |

The drawn core alone (signoff/tac_core.toml) has zero DRC errors in the kit's KLayout deck and in
Magic's full rules, matches its schematic in LVS, and catches its planted layout fault:

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status | Where |
|---|---|---|---|---|---|---|---|---|
| INL of the end-of-charge voltage, range 0, drawn core alone, gain and offset fitted, no trim | at most 2 | 0.034831 | LSB | ss_cold | 0.0022418 | 0.034831 | met | extracted core |

The comparator and the bias generator are drawn as well, and signoff/tac.toml now runs on all three
extracted blocks. `signoff run signoff/tac.toml` on commit d37126c (2026-12-21, on all eight cores
of the host, not a clean clone) met all 34 rows with them and caught the same three faults. Its
figures differ from the tables above by the drawn blocks' wiring, for example an INL of 0.099 LSB
at ss_cold, a slope ratio over mismatch of 3.942 to 4.030, a gain spread of 0.54% and a discharge
settle of 4.07 us at ff_hot. The tables will come from the next clean-clone run. Each drawn block is
judged alone by its own configuration (figures from `signoff run` of each on the same commit, the
bias generator's on commit 2c685c4, where its bench became the channel's start-up deck, and the core's
from the clean-clone run of 6e1542e, whose core is unchanged):

| Block | Configuration | Area | Wiring capacitance | Row on the block alone | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| tac_core | signoff/tac_core.toml | 14,505 um2 | 840 fF | INL of the end-of-charge voltage, at most 2 LSB | 0.0070 | 0.035 | 0.0022 |
| tac_comp | signoff/tac_comp.toml | 605 um2 | 60 fF | trip against the replica on the range-0 ramp, within 3 LSB | -2.03 | -1.93 | -2.46 |
| tac_bias | signoff/tac_bias.toml | 14,341 um2 | 863 fF | supply ramp to charge and discharge currents within 1% and vxref and vcasn within 1 mV, at most 5 us | 3.15 | 3.33 | 4.03 |

Every drawn block has zero DRC errors in the kit's KLayout deck and in Magic's full rules and matches
its schematic in LVS.

Power is taken from the whole vdd current, kit cells and switch buffers included, from the trigger
to valid. Noise is an estimate from .noise, with every spectrum integrated from 1 kHz, three
decades under the inverse of the 1.6 us ramp, so the white noise of each window counts in full. Its
row in the table comes from `signoff sim signoff/tac.toml noise --corner tt,ss_cold,ff_hot` on
commit 21db36f, on the three drawn blocks, and not from the run of the table. In that run the
discharge current's part is 7.61 ps at tt, and the total and that part are 10.85 and 7.60 ps at
ss_cold and 12.64 and 7.76 ps at ff_hot.

Six faults are planted. Five are caught: one discharge unit doubled (the typical function row),
the saturation compare off by one (the control bench), a missing drain contact in the core (LVS), a
dump switch of the discharge source wired to the wrong range polarity (the discharge ratio row, at
every corner) and a tail strip of the comparator's input pair left off its track (LVS of
signoff/tac_comp.toml). The fifth, the regulation loop's compensation left out, is not caught, because the loop
keeps 60.7 to 65.9 degrees of phase margin without it, and it stands in signoff/pending.

## Using it

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, Python 3 with numpy, scipy,
pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, a Python with the klayout module in
`$PYTHON_EXE`, Magic and Netgen, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, and
`signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A run that ends `SIGNOFF OPEN` has items that still
stand in `signoff/pending`.

The two commands you will use most:

| Command | What it does |
|---|---|
| `make tac` | Builds the control, draws the three blocks and runs one range-0 conversion at 1.5 clock periods on the typical corner, printing the code |
| `make check` | Runs the tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

Other targets:

| Target | What it does |
|---|---|
| `make tac CORNER=ss TEMP=0 RANGE=0` | One conversion at another corner (tt, ss or ff), temperature and range |
| `make model CORNER=ss` | The model bench at one corner: its block benches, the eight transistor conversions and the model at the same intervals, then the eight codes side by side |
| `make flow` | The control through the stock OpenROAD flow into build/flow, timed at the slow and fast corners |
| `make crossed` | Each block's shortest bench once at eight crossed corners, and the routed control at four more cell libraries, outside CI (doc/corners.rst); it fails while a row is missed or a slack is negative there, and a row is missed today (function_typical, bounded at tt alone, and the charge droop at fs) |
| `make sweep RANGE=1` | The end-of-charge voltage at 16 trigger phases with its INL, then the four full conversions of each range with their codes and conversion times |
| `make layout` | Draws tac_core, tac_comp and tac_bias into build/gds with their scripts in layout/, then runs signoff's DRC and LVS on each |
| `make gds` | Only draws the three blocks |
| `make cosim` | Builds the control's co-simulation library into build/cosim |
| `make synth-check` | Synthesises the control with Yosys |
| `make plots` | Reruns the steering bench, redraws doc/plots/steering.png and the three layout pictures, and draws the datasheet's curves from the run folders of the last `make signoff` |
| `make test` | Runs the pytest suite |
| `make budget` | Prints the core-minutes of each bench, summed from the run folders of the last `make signoff` (`make check` prints it too) |

`.ci/run` installs what is missing, builds everything from source and calls `make check`. Every
bench of signoff/tac.toml runs on the extracted core, comparator and bias generator, so `make tac`
and `make sweep` draw them first.

## Design

The blocks, the conversion control, the benches and the layout are described in doc/design.md and
doc/control.rst. doc/simulation.rst gives the profile of a conv run, the simulator settings that cut
it with their accuracy, and the time of each bench in CI.

CI has not been shown to land on a host with two cores within 110 minutes. Three clean-clone runs
of `.ci/run` under `taskset -c 0,1` with an empty HOME have been recorded, all on 2026-12-21 on the
same 8-core host, each exiting 0 with the same figures of signoff/tac.toml:

| Attempt | Commit | Wall time | Simulation core-minutes | conv | model | conv at tt |
|---|---|---|---|---|---|---|
| 1 | ab25127 | 150 minutes | 290 | 128 (13 runs) | 41 | 524 s |
| 2 | 66288e5 | 149 minutes | 290 | 146 (13 runs) | 36 | 490 s |
| 3 | 6e1542e | 164 minutes | 321 | 139 (13 runs) | 43 | 659 s |

Attempt 2 carries the cuts of the second pass (window, core and gain benches without a reset for
each step, core's 15 ps step cap), which took window from 24.2 to 19.8 core-minutes and core from
13.5 to 9.8, while gain stayed at about 3. The host was slower through most of it: conv's ten mismatch runs took 571 to 855 s each against 518 s for the
first two of attempt 1, and the tac bench's operating-point deck, read and solved alone on a spare
core, took 8.8 s at its 64th minute against 6.2 s two hours before. conv at tt, the issue's
measure of a host, took 490 s early in attempt 2, where the landed deck of commit 0e67a95 took
1,161 s on the review's host; the landed deck runs about 1.7 times as long as the new one on this
host (823 s against 484 s, started together), so this host then ran about 1.4 times as fast as the
review's. Where the time goes is in doc/simulation.rst: every clock edge costs about 13 time points,
every transistor is evaluated at every iteration, switching or not, and the window's 180
kit transistors are 46% of a channel bench, its flip-flops switching on every edge while the channel
waits for a trigger. Attempt 3 ran while one-thread design runs of the next blocks shared the host on
its other six cores, from its 13th to its 104th minute, and is not a measure of the host alone. The
best figures are attempt 2's, 149 minutes and 290 core-minutes, against 110 minutes and about 200.
The miss stands in signoff/pending as ci_two_cores.

## Documents

- doc/datasheet.rst: the channel's datasheet, for users of the IP
- doc/design.md: the blocks, the benches and the layout
- doc/control.rst: the conversion control, its bench around the model and its flow
- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/corners.rst: the blocks at crossed corners of process, supply, temperature and passives,
  outside CI
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/simulation.rst: where the simulation time goes, the settings that cut it and their accuracy
- doc/plots/steering.png: one full-scale charge on the extracted core, with the current into the
  capacitor, chg, the capacitor and the replica
- doc/plots/tac_core_layout.png: the drawn core
- doc/plots/transfer.png, inl.png and model.png: the datasheet's curves, drawn by `python3 -m tac.plots`
