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
commit 89dc973 (2026-12-20, exit 0, SIGNOFF OPEN for signoff/tac.toml and SIGNOFF PASS for
signoff/tac_core.toml). Every row of the channel runs on the extracted netlist of tac_core
(capacitance only), with tac_bias, tac_comp, tac_window and the control's buffers from their
schematics, which carry junction areas and estimated wire loads. In that run signoff's status text
reads "met on the schematic" for these rows although the core is extracted, and its notes list
tac_bias, tac_comp, tac_window and the kit buffers as simulated from SPICE netlists. Here signoff's
Where column is named Corner, and the Where column says which netlist of the core the row ran on.
The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, low MIM) and ff_hot (1.98 V, 70 C, high MIM), and the mismatch row has 10
fixed-seed samples at tt. Rows that are not measured belong to parts not built yet, and every row
that fails stands in signoff/pending.

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status | Where |
|---|---|---|---|---|---|---|---|---|
| Code error of one range-0 conversion at 1.5 clock periods, typical | at least -16, at most 16 | 13 | LSB | tt | 13 | 13 | met | extracted core |
| Code error of one range-0 conversion at 1.5 clock periods | at least -40, at most 40 | 14 | LSB | ss_cold | 13 | 14 | met | extracted core |
| Analog channel power, range 0, 1.8 V, 27 C | at most 0.6 | 0.23057 | mW | tt | 0.23057 | 0.23057 | met | extracted core |
| INL, range 0, end-of-charge voltage, gain and offset fitted, no trim | at most 2 | 0.10019 | LSB | ss_cold | 0.025274 | 0.10019 | met | extracted core |
| INL, range 0, end-of-charge voltage (stretch) | at most 0.5 | 0.10019 | LSB | ss_cold | 0.025274 | 0.10019 | met (stretch) | extracted core |
| Smallest code step between the four full conversions, both ranges | at least 1 | 40 | LSB | tt | 40 | 41 | met | extracted core |
| Code slope ratio, range 0 over range 1, no trim | at least 3.88, at most 4.12 | 3.9518 |  | tt | 3.9518 | 3.9904 | met | extracted core |
| Code slope ratio, range 0 over range 1, fixed-seed mismatch | at least 3.88, at most 4.12 | 4.1297 |  | tt sample 1 | 3.9334 | 4.1297 | missed | extracted core |
| Full-scale conversion time, range 0 | at most 2 | 1.7617 | us | ff_hot | 1.7485 | 1.7617 | met | extracted core |
| Full-scale conversion time, range 1 | at most 7.5 | 6.9305 | us | ff_hot | 6.8529 | 6.9305 | met | extracted core |
| Input-referred timing noise, range 0, estimate from .noise | at most 15 | 8.7086 | ps | tt | 8.7086 | 8.7086 | met | extracted core |
| Phase margin of the regulated-cascode loop, both ranges, both ends of the ramp | at least 45 | 90.304 | deg | ss_cold | 90.304 | 95.996 | met | extracted core |
| Supply ramp to charge current within 1% of final | at most 2 | 1.7308 | us | ss_cold | 1.6783 | 1.7308 | met | extracted core |
| Model against transistors, four full conversions in each range | at most 1 |  | LSB |  |  |  | not measured |  |
| DNL on the model (stretch) | at most 0.3 |  | LSB |  |  |  | not measured (stretch) |  |
| Self-checking control bench around the model | at most 0 |  |  |  |  |  | not measured |  |
| Unknown outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |  |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |  |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |  |
| Routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |  |
| First range-0 code after a change from range 1, against a settled code at the same interval | at least -1, at most 1 | 0 | LSB | tt | 0 | 0 | met | extracted core |
| Valid pulses from a trigger in the first cycle after arming | at most 0 | 0 |  | tt | 0 | 0 | met | extracted core |
| Stops raised by the trigger in the arming cycle, so the discard case really ran | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core |
| Window decision boundary after the clock edge | at least -100, at most 100 | 17.199 | ps | ff_hot | -3.2754 | 17.199 | met | extracted core |
| Valid pulses from a conversion aborted by rst_n in the ramp | at most 0 | 0 |  | tt | 0 | 0 | met | extracted core |
| Capacitor against the replica before the next charge, after a reset in the ramp | at most 0.98 | 1.1216e-05 | mV | ss_cold | 1.9086e-06 | 1.1216e-05 | met | extracted core |
| Code error of the conversion after a reset in the ramp | at least -40, at most 40 | 14 | LSB | ss_cold | 13 | 14 | met | extracted core |
| Charge current at the corner's ramp top against the start of the measured half | at least -0.5, at most 0.5 | 0.31006 | % | ss_cold | 0.019548 | 0.31006 | met | extracted core |
| Charge current at the ramp top against the start of the measured half, slow at 70 C | at least -0.5, at most 0.5 | 0.32937 | % | ss_cold temp=70 | 0.32937 | 0.32937 | met | extracted core |
| Discharge current of range 0 over range 1, against 4, over the real ramp | at least -0.2, at most 0.2 | -0.010564 | % | ff_hot | -0.010564 | -0.0010306 | met | extracted core |
| Discharge current change over the range-0 ramp | at least -0.3, at most 0.3 | 0.08966 | % | ff_hot | 0.037666 | 0.08966 | met | extracted core |
| Discharge current change over the range-1 ramp | at least -0.3, at most 0.3 | 0.053779 | % | ff_hot | 0.028318 | 0.053779 | met | extracted core |
| Growth of the ramp-start loss with the held level, range 0 less range 1 | at least -0.1, at most 0.1 | -0.092369 | % | ss_cold | -0.092369 | 0.0060207 | met | extracted core |

The drawn core alone (signoff/tac_core.toml) has zero DRC errors in the kit's KLayout deck and in
Magic's full rules, matches its schematic in LVS, and catches its planted layout fault:

| Row | Limit | Worst | Unit | Corner | Least | Greatest | Status | Where |
|---|---|---|---|---|---|---|---|---|
| INL of the end-of-charge voltage, range 0, drawn core alone, gain and offset fitted, no trim | at most 2 | 0.03508 | LSB | ss_cold | 0.0019083 | 0.03508 | met | extracted core |

Power is taken from the whole vdd current, kit cells and output buffers included, from the trigger
to valid. Noise is an estimate from .noise (8.7 ps: 5.3 ps from the charge source over 12.5 ns, 2.1 ps
from the discharge source over the ramp, 6.4 ps from the comparator with the replica on its reference
input, 1.3 ps of reset kT/C, with flicker integrated down to 0.59 MHz, the inverse of the time from
the reset opening to the end of a full-scale ramp; noise bench of the same run).

Two items of the run fail and stand in signoff/pending. One mismatch sample of the slope ratio reads
4.1297 against 4.12 on the extracted core: the discharge 4:1 ratio alone spreads 0.82% rms over ten
samples at tt, about twice the matching budget (idis bench with ten samples on commit 7620b18,
doc/failures.rst). The planted fault that leaves out the regulation loop's
compensation is not caught, because the loop keeps 60 to 66 degrees of phase margin without it.

## Using it

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, Python 3 with numpy, scipy,
pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, a Python with the klayout module in
`$PYTHON_EXE`, Magic and Netgen, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A run that ends `SIGNOFF OPEN` has items that still
stand in `signoff/pending`.

The two commands you will use most:

| Command | What it does |
|---|---|
| `make tac` | Builds the control, draws the core and runs one range-0 conversion at 1.5 clock periods on the typical corner, printing the code |
| `make check` | Runs the tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

Other targets:

| Target | What it does |
|---|---|
| `make tac CORNER=ss TEMP=0 RANGE=0` | One conversion at another corner (tt, ss or ff), temperature and range |
| `make model CORNER=ss` | The model bench at one corner: its block benches, the eight transistor conversions and the model at the same intervals, then the eight codes side by side |
| `make flow` | The control through the stock OpenROAD flow into build/flow, timed at the slow and fast corners |
| `make sweep RANGE=1` | The end-of-charge voltage at 16 trigger phases with its INL, then the four full conversions of each range with their codes and conversion times |
| `make layout` | Draws tac_core into build/gds/tac_core.gds with layout/tac_core.py, then runs signoff's DRC and LVS on it |
| `make gds` | Only draws the core |
| `make cosim` | Builds the control's co-simulation library into build/cosim |
| `make synth-check` | Synthesises the control with Yosys |
| `make plots` | Reruns the steering bench, redraws doc/plots/steering.png and the layout picture, and draws the datasheet's curves from the run folders of the last `make signoff` |
| `make test` | Runs the pytest suite |

`.ci/run` installs what is missing, builds everything from source and calls `make check`. Every
bench of signoff/tac.toml runs on the extracted core, so `make tac` and `make sweep` draw it first.

## Blocks

Each block is a hand-written SPICE subcircuit in spice/, with the reason for each size beside the
device. tac_core is the drawn block: it holds tac_isrc, tac_steer, tac_cap and tac_idis, and
layout/tac_core.py draws it. tac_channel is the hierarchy file that the channel benches include.

| Block | Contents |
|---|---|
| tac_bias | 8 uA input diode, pbias diode at half a charge unit with 13 pF of MOS capacitance, vxref from a poly resistor, nbias for the comparator, a 0.5 uA discharge reference (ndis) into four unit stacks, vcasn |
| tac_isrc | four separate 50/2.8 PMOS units of 16 uA, drain switches that dump three units to vss in range 1, one 40/0.5 lvt cascode regulated to vxref by a follower-shifted PMOS amplifier |
| tac_steer | hvt 20/0.3 PMOS pair with make-before-break drivers, lvt replica diode (300/1) |
| tac_cap | four 14x14 um cap_mim_m3_1 units (1.62 pF), NMOS reset switch to the replica |
| tac_idis | four 125 nA units, each four 4.8/13.5 NMOS in series (259 um2) under its own weak-inversion cascode, dump cascodes and NMOS dump switches for range 1, minimum NMOS steering pair |
| tac_comp | two-stage comparator with an lvt PMOS pair, second stage centred on the first-stage mirror, kit inverter on the output |
| tac_window | trigger flip-flop, FF1 on a replica of its clock-to-output path, FF2 on the clock, clock gate, reset request, all sky130_fd_sc_hd cells |
| tac_ctrl | rtl/tac_ctrl.sv in ngspice through d_cosim, one bridge card with levels from vdd, kit buffers on the outputs |

The range switches keep every unit of both sources biased and dump the unused ones at their drains,
so a change of range does not disturb pbias or the discharge bias. The discharge units keep their
drains at the same level in both ranges, so only dout swings when the ramp starts, with the same
capacitance in both ranges. The regulation loop of the charge source leaves tac_core on two pins
(vgc_amp and vgc) that tac_channel joins, so the stability bench can break it on the extracted
layout too.

The steering pair is high-threshold, so the switch that carries the charge current stays saturated
up to the ramp top at every corner and src sits flat at 1.24 to 1.33 V. At the ss_cold ramp top src
is 0.097 V under x, less than the 0.15 V aimed at, so the cascode runs in triode there and the
saturated switch cascodes the units (doc/failures.rst).

## Conversion control

The control (rtl/tac_ctrl.sv) is synthesisable SystemVerilog. It sequences the charge, hold and
ramp of one conversion, counts clock edges during the ramp and drives the reset request of the
window. In ngspice it runs through d_cosim with Verilator. Its ports, states and rules, its
self-checking bench around the model and its OpenROAD flow are described in doc/control.rst.

## Benches

Each bench is a plain ngspice deck in benches/. Python in tac/ measures what the decks write
(`python3 -m tac.post BENCH`, run by signoff after each run). Every code is judged against the
specification's interval, from the trigger to the second rising clock edge after it. The channel
benches share benches/channel_fixture.spice (supply, bias current, the channel and its pin loads).

| Bench | Prints |
|---|---|
| tac | code, interval_ns, code_error, tconv_us, power_mw |
| inl | inl_lsb over 16 phases of range 0, gain and held voltages |
| conv | four codes a range, code_step_min, slope_ratio, and tconv_r0_us and tconv_r1_us at the full scale of 2T, fitted from the four conversion times (range 1 first, then range 0 right after the range settle) |
| noise | sigma_t_ps, an estimate from .noise (ngspice has no periodic noise analysis), with each source and the flicker limit it uses; the comparator's reference is the replica itself |
| stab | pm_deg, the worst of both ranges with the capacitor held at the replica and at the replica plus the corner's full-scale ramp |
| startup | settle_us after a 1 us supply ramp, with the capacitor held mid-ramp |
| window | decision band and boundary as the trigger steps across an edge in 10 ps steps, with the core as the load of chg |
| idis | discharge current over the real ramp in both ranges, its sag, and the ratio of the ranges against 4 |
| steer | droop_pct, the charge current at the corner's ramp top against the start of the measured half, from the slope of the capacitor, and the charge delivered in the end-of-charge crossing at T and 2T |
| rampstart | held voltage lost at the start of the ramp, at two levels in each range, and how that loss grows with the level in each range |
| settle | the first range-0 code after a change from range 1 against a settled code at the same interval |
| discard | what a trigger in the first cycle after arming leaves (stops, valid pulses) and the code of the next normal conversion |
| abort | rst_n asserted in the middle of the ramp: valid pulses of the aborted conversion, the capacitor against the replica before the next charge, and the next conversion's code |
| model | a command bench (`python3 -m tac.model`): the capacitance, the charge path at two intervals a range (charge current, chg width beyond the interval, held pedestal), the ramp start and ramp at two levels a range (loss, discharge current, dis delay), the comparator's trip delay on each range's own slope (comp_ramp deck), the four full conversions of each range on transistors, then the model (model/tac_model.sv) in Icarus at the same intervals and over 8192 stratified random range-0 intervals; prints error_lsb, dnl_lsb, the sixteen codes and every parameter |
| ctrl | a command bench (`python3 -m tac.ctrl`): benches/ctrl_tb.sv, the control around the model in Icarus, prints failures and reset_unknowns (doc/control.rst) |
| flow | a command bench (flow/run.sh): the control through the stock OpenROAD flow, prints setup_slack_ns, hold_slack_ns and drc_violations |
| core | inl_lsb of the drawn core alone from 16 charge times over T to 2T in range 0 (signoff/tac_core.toml) |

Kit standard cells are simulated from the kit's own transistor netlists, which carry no junction
areas. tac_core is simulated from its extracted layout (capacitance only). Every other device of
the project's own blocks has its areas and perimeters, and the nets between blocks carry estimated
wire loads in tac_channel.

## Layout

layout/tac_core.py draws tac_core with klayout.db (`make layout`). The four charge units are split
into 16 fingers of 12.5/2.8 in one common-centroid row (11223344 44332211) with dummies at both
ends, so the range-1 unit shares the centroid of all four. The eight discharge devices sit in two
columns with each unit's two devices placed point-symmetric about the centre, with dummies at both
ends. The steering pair and its drivers are drawn mirror-symmetric, and the four MIM units sit in a
2x2 array with the top plate on cap. Every device array and row has its own guard ring, and every
port is labelled on metal in the top cell.

The core measures 106.1 by 114.5 um (12,141 um2, signoff's tac_core.area_um2) and its extraction
carries 787 fF of wiring capacitance (tac_core.wiring_fF), most of it on vss and vdd. The capacitor
node carries 97 fF besides its 1.62 pF of MIM, src 18 fF, and the steering gates gcap and grep
3 fF each (extraction of the CI run above).

![tac_core layout](doc/plots/tac_core_layout.png)

## Simulation time

The clean-clone run of `.ci/run` on commit 89dc973 took 25.2 minutes on 8 cores (exit 0), of which
`signoff run signoff/tac.toml` took 22, `signoff run signoff/tac_core.toml` about 2, and pytest
with the co-simulation build 1. The simulation runs add up to 176 core-minutes, summed from each run
folder's deck to its last file:

| Bench | Runs | Core-minutes |
|---|---|---|
| conv | 13 | 111 |
| inl | 3 | 13 |
| window | 3 | 12 |
| settle | 3 | 10 |
| discard | 3 | 7 |
| abort | 3 | 6 |
| core | 3 | 6 |
| rampstart | 3 | 4 |
| tac | 3 | 4 |
| steer, startup, idis, stab, noise | 17 | 4 |

That is within the 30 minutes and the 240 core-minutes aimed at. With eight runs sharing the
machine, a conv run takes about 9 minutes of wall time, against 4 minutes alone, so on a host
with fewer cores the run takes about 176 core-minutes divided by its cores, plus the longest conv
run. The profile, the settings that cut the landed cost by about four times, and their accuracy are
in doc/simulation.rst.

## Documents

- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/simulation.rst: where the simulation time goes, the settings that cut it and their accuracy
- doc/plots/steering.png: one full-scale charge on the extracted core, with the current into the
  capacitor, chg, the capacitor and the replica
- doc/plots/tac_core_layout.png: the drawn core
