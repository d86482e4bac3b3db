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
commit 45d9948 on all eight cores of the host (2026-12-21, 17 minutes, SIGNOFF OPEN for
signoff/tac.toml with every row met and the compensation fault not caught, SIGNOFF PASS for
signoff/tac_bias.toml, signoff/tac_comp.toml and signoff/tac_core.toml). Every transistor row of the
channel runs on the extracted blocks, the netlists of tac_core, tac_comp and tac_bias extracted from
their layouts (capacitance only), with tac_window and the control's buffers from their schematics,
which carry junction areas and estimated wire loads. Because those stay schematics, signoff's status
text reads "met on the schematic" for the rows whose benches hold them, shortened to "met" here. Here signoff's
Where column is named Corner, and the Where column says what each row ran on: the extracted blocks,
the model, the control's RTL in Icarus around the model, or the control routed by the stock flow.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, low MIM) and ff_hot (1.98 V, 70 C, high
MIM), the slope-ratio mismatch row has 10 fixed-seed samples at tt, and the gain spread row 30. The
datasheet (doc/datasheet.rst) gives the figures of the earlier run of commit 3542f4e, on the
schematic comparator and bias, corner by corner, with the timing of a conversion and the curves.

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status | Where |
|---|---|---|---|---|---|---|---|---|
| Code error of one range-0 conversion at 1.5 clock periods, typical | at least -16, at most 16 | 13 | LSB | tt | 13 | 13 | met | extracted blocks |
| Code error of one range-0 conversion at 1.5 clock periods | at least -40, at most 40 | 16 | LSB | ss_cold | 10 | 16 | met | extracted blocks |
| Analog channel power, range 0, 1.8 V, 27 C | at most 0.6 | 0.29898 | mW | tt | 0.29898 | 0.29898 | met | extracted blocks |
| INL, range 0, end-of-charge voltage, gain and offset fitted, no trim | at most 2 | 0.099395 | LSB | ss_cold | 0.025667 | 0.099395 | met | extracted blocks |
| INL, range 0, end-of-charge voltage (stretch) | at most 0.5 | 0.099395 | LSB | ss_cold | 0.025667 | 0.099395 | met (stretch) | extracted blocks |
| Smallest code step between the four full conversions, both ranges | at least 1 | 40 | LSB | ss_cold | 40 | 41 | met | extracted blocks |
| Code slope ratio, range 0 over range 1, no trim | at least 3.88, at most 4.12 | 4.0296 |  | ff_hot | 4 | 4.0296 | met | extracted blocks |
| Code slope ratio, range 0 over range 1, fixed-seed mismatch | at least 3.88, at most 4.12 | 3.9421 |  | tt sample 3 | 3.9421 | 4.0296 | met | extracted blocks |
| Full-scale conversion time, range 0 | at most 2 | 1.7686 | us | ss_cold | 1.7246 | 1.7686 | met | extracted blocks |
| Full-scale conversion time, range 1 | at most 7.5 | 6.8778 | us | ss_cold | 6.7789 | 6.8778 | met | extracted blocks |
| Input-referred timing noise, range 0, estimate from .noise | at most 15 | 11.226 | ps | tt | 11.226 | 11.226 | met | extracted blocks |
| Phase margin of the regulated-cascode loop, both ranges, both ends of the ramp | at least 45 | 90.3 | deg | ss_cold | 90.3 | 96.176 | met | extracted blocks |
| Supply ramp to charge current within 1% of final | at most 2 | 1.6959 | us | ff_hot | 1.5169 | 1.6959 | met | extracted blocks |
| Model against transistors, four full conversions in each range | at most 1 | 1 | LSB | tt | 0 | 1 | met | model and extracted blocks |
| DNL on the model (stretch) | at most 0.3 | 0.028303 | LSB | ff_hot | 0.025559 | 0.028303 | met (stretch) | model |
| Self-checking control bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.5038 | ns | tt | 0.5038 | 0.5038 | met | routed control |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2077 | ns | tt | 0.2077 | 0.2077 | met | routed control |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed control |
| First range-0 code after a change from range 1, against a settled code at the same interval | at least -1, at most 1 | 1 | LSB | tt | 0 | 1 | met | extracted blocks |
| Valid pulses from a trigger in the first cycle after arming | at most 0 | 0 |  | tt | 0 | 0 | met | extracted blocks |
| Stops raised by the trigger in the arming cycle, so the discard case really ran | at least 1 | 1 |  | tt | 1 | 1 | met | extracted blocks |
| Window decision boundary after the clock edge | at least -100, at most 100 | 17.199 | ps | ff_hot | -3.254 | 17.199 | met | extracted blocks |
| Valid pulses from a conversion aborted by rst_n in the ramp | at most 0 | 0 |  | tt | 0 | 0 | met | extracted blocks |
| Capacitor against the replica before the next charge, after a reset in the ramp | at most 0.98 | 9.9817e-06 | mV | ff_hot | 1.2606e-06 | 9.9817e-06 | met | extracted blocks |
| Code error of the conversion after a reset in the ramp | at least -40, at most 40 | 16 | LSB | ss_cold | 10 | 16 | met | extracted blocks |
| Charge current at the corner's ramp top against the start of the measured half | at least -0.5, at most 0.5 | 0.27337 | % | ss_cold | 0.017896 | 0.27337 | met | extracted blocks |
| Charge current at the ramp top against the start of the measured half, slow at 70 C | at least -0.5, at most 0.5 | 0.28333 | % | ss_cold temp=70 | 0.28333 | 0.28333 | met | extracted blocks |
| Discharge current of range 0 over range 1, against 4, over the real ramp | at least -0.2, at most 0.2 | -0.0068831 | % | ff_hot | -0.0068831 | 0.0064589 | met | extracted blocks |
| Discharge current change over the range-0 ramp | at least -0.3, at most 0.3 | 0.011881 | % | tt | 0.004199 | 0.011881 | met | extracted blocks |
| Discharge current change over the range-1 ramp | at least -0.3, at most 0.3 | 0.049454 | % | ff_hot | 0.022616 | 0.049454 | met | extracted blocks |
| Growth of the ramp-start loss with the held level, range 0 less range 1 | at least -0.1, at most 0.1 | 0.079729 | % | ff_hot | -0.072136 | 0.079729 | met | extracted blocks |
| Charge over discharge current, range 0, spread over fixed-seed mismatch | at most 0.007 | 0.0054191 |  | tt, sigma/mean of 30 samples | 0.0054191 | 0.0054191 | met | extracted blocks |
| Supply ramp to discharge current within 1% of final | at most 5 | 4.066 | us | ff_hot | 3.2084 | 4.066 | met | extracted blocks |
| Current of the discharge bias start-up switch at the end of the start-up run | at least -50, at most 50 | 1.5011 | pA | ff_hot | 0.28286 | 1.5011 | met | extracted blocks |

The drawn core alone (signoff/tac_core.toml) has zero DRC errors in the kit's KLayout deck and in
Magic's full rules, matches its schematic in LVS, and catches its planted layout fault:

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status | Where |
|---|---|---|---|---|---|---|---|---|
| INL of the end-of-charge voltage, range 0, drawn core alone, gain and offset fitted, no trim | at most 2 | 0.034832 | LSB | ss_cold | 0.0022093 | 0.034832 | met | extracted core |

Each drawn block is also judged alone by its own configuration, in the same run:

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
discharge current's part is 7.61 ps at tt. At ss_cold and ff_hot the total is 10.85 and 12.64 ps
and that part 7.60 and 7.76 ps (`signoff sim signoff/tac.toml noise --corner tt,ss_cold,ff_hot` on
commit 21db36f, whose tt figure is the table's).

Six faults are planted. Five are caught: one discharge unit doubled (the typical function row),
the saturation compare off by one (the control bench), a missing drain contact in the core (LVS), a
dump switch of the discharge source wired to the wrong range polarity (the discharge ratio row, at
every corner) and a tail strip of the comparator's input pair left off its track (LVS of
signoff/tac_comp.toml). The sixth, the regulation loop's compensation left out, is not caught, because the loop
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

CI lands within 110 minutes on two cores of the host of its latest runs. The clean-clone run of
`.ci/run` on commit 45d9948 on all eight cores of that host took 17 minutes, and `make budget` after
it summed 113.5 core-minutes of simulation. The same commit, cloned again and run by `.ci/run` under `taskset -c
0,1` with an empty HOME, exited 0 after 55 minutes (`make check` 54) with 104.8 core-minutes and the
same figures in every table (attempt 4 below, 2026-12-21 and 22). Attempts 1 to 3 ran on another
8-core host on 2026-12-21, before the comparator and bias were drawn, and missed:

| Attempt | Commit | Wall time | Simulation core-minutes | conv | model | conv at tt |
|---|---|---|---|---|---|---|
| 1 | ab25127 | 150 minutes | 290 | 128 (13 runs) | 41 | 524 s |
| 2 | 66288e5 | 149 minutes | 290 | 146 (13 runs) | 36 | 490 s |
| 3 | 6e1542e | 164 minutes | 321 | 139 (13 runs) | 43 | 659 s |
| 4 | 45d9948 | 55 minutes | 105 | 44 (13 runs) | 15 | 198 s |

The pass comes from the host and not from a cheaper design. conv at tt took 198 s here against 490
to 659 s in attempts 1 to 3, although the circuit has since gained the drawn comparator and bias,
whose extracted netlists carry 19 and 90 devices and 46 and 140 wiring capacitors where their
schematics hold 10 and 49 device lines. This host therefore runs the benches about
2.5 times as fast or more, and a two-core host as slow as the earlier one would need some 140
minutes and miss 110. Where the time goes is in doc/simulation.rst: every
clock edge costs about 13 time points, every transistor is evaluated at every iteration, switching
or not, and the window's 180 kit transistors are 46% of a channel bench, its flip-flops switching on
every edge while the channel waits for a trigger.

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
