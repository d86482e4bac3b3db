# Design of the channel

## Blocks

Each block is a hand-written SPICE subcircuit in spice/, with the reason for each size beside the
device. tac_core is the drawn block: it holds tac_isrc, tac_steer, tac_cap and tac_idis, and
layout/tac_core.py draws it. tac_channel is the hierarchy file that the channel benches include.

| Block | Contents |
|---|---|
| tac_bias | 8 uA input diode, pbias diode at half a charge unit with 13 pF of MOS capacitance, vxref from a poly resistor, nbias for the comparator, a 0.5 uA discharge reference from an eight-device PMOS stack on pbias into four cascoded unit stacks, an lvt follower that drives ndis from their drain node, a start-up switch on a timer, vcasn from a diode with a 1 pF bypass |
| tac_isrc | four separate 50/2.8 PMOS units of 16 uA, drain switches that dump three units to vss in range 1, one 40/0.5 lvt cascode regulated to vxref by a follower-shifted PMOS amplifier |
| tac_steer | hvt 20/0.3 PMOS pair with make-before-break drivers, lvt replica diode (300/1) |
| tac_cap | four 14x14 um cap_mim_m3_1 units (1.62 pF), NMOS reset switch to the replica |
| tac_idis | four 125 nA units, each four 4.8/13.5 NMOS in series (259 um2) under its own weak-inversion cascode, dump cascodes and NMOS dump switches for range 1, minimum NMOS steering pair |
| tac_comp | two-stage comparator with an lvt PMOS pair, second stage centred on the first-stage mirror, kit inverter on the output |
| tac_window | trigger flip-flop, FF1 on a replica of its clock-to-output path, FF2 on the clock, clock gate, reset request, all sky130_fd_sc_hd cells |
| tac_ctrl | rtl/tac_ctrl.sv in ngspice through d_cosim, one bridge card with levels from vdd, kit buffers on the three switch outputs (dis, arm, rst_req), the bridge itself on code and valid |

The range switches keep every unit of both sources biased and dump the unused ones at their drains,
so a change of range does not disturb pbias or the discharge bias. The discharge units keep their
drains at the same level in both ranges, so only dout swings when the ramp starts, with the same
capacitance in both ranges. The regulation loop of the charge source leaves tac_core on two pins
(vgc_amp and vgc) that tac_channel joins, so the stability bench can break it on the extracted
layout too.

The discharge reference copies the charge units: its PMOS stack has their length and 1/128 of their
W/L, so the charge-to-discharge ratio holds at 131.1 at tt and ss_cold and 129.9 at ff_hot, and
spreads 0.57% rms over 30 samples (gain bench on commit 40b242f). Four unit stacks under the units'
own cascodes take that current, and the follower drives ndis from their drain. An error of the loop
therefore moves only the drain of a long stack, and the follower, not the 0.5 uA, charges the 32
long gates on ndis. The loop crosses over at 400 to 418 kHz with 74.5 to 76.1 deg of margin at the
three corners, because the reference stacks themselves lag 42 deg at 400 kHz (a probe deck on
commit 40b242f that breaks the loop at the follower's gate). At power-up a switch holds the loop's
capacitor at vdd until a timer in tac_bias runs out, about 1.2 us after the supply starts, and ndis
then settles from above. After a 1 us ramp, with 8 uA on ibias from its start, the discharge current
is within 1% in 3.21 to 4.07 us from the start of the ramp (startup bench at the three corners on
commit 6dc1673, drawn bias generator). The loop passes the stacks' noise up to its
crossover, and that noise counts over the whole transfer of the 1.6 us ramp. The noise bench, which
integrates every spectrum from 1 kHz, reads a timing noise of 11.23 ps at tt with a discharge part
of 7.61 ps, 10.85 and 7.60 ps at ss_cold, and 12.64 and 7.76 ps at ff_hot (`signoff sim
signoff/tac.toml noise --corner tt,ss_cold,ff_hot` on commit 21db36f, drawn core, comparator and
bias). The kit's xhigh poly model gives the loop's 100 kOhm about a twentieth of its thermal noise
voltage in ngspice (a .noise probe of the resistor alone against a plain 100 kOhm: 1.9 against
40.7 nV/rtHz). With a plain 100.1 kOhm (the model's value at tt) in its place, a copy of that run's
deck at tt reads 11.37 ps (discharge part 7.83 ps), so the bench reads 0.15 ps low.

The steering pair is high-threshold, so the switch that carries the charge current stays saturated
up to the ramp top at every corner and src sits flat at 1.24 to 1.33 V. At the ss_cold ramp top src
is 0.097 V under x, less than the 0.15 V aimed at, so the cascode runs in triode there and the
saturated switch cascodes the units (failures.rst).

## Conversion control

The control (rtl/tac_ctrl.sv) is synthesisable SystemVerilog. It sequences the charge, hold and
ramp of one conversion, counts clock edges during the ramp and drives the reset request of the
window. In ngspice it runs through d_cosim with Verilator. Its ports, states and rules, its
self-checking bench around the model and its OpenROAD flow are described in control.rst.

## Benches

Each bench is a plain ngspice deck in benches/. Python in tac/ measures what the decks write
(`python3 -m tac.post BENCH`, run by signoff after each run). Every code is judged against the
specification's interval, from the trigger to the second rising clock edge after it. The channel
benches share benches/channel_fixture.spice (supply, bias current, the channel and its pin loads).

| Bench | Prints |
|---|---|
| tac | code, interval_ns, code_error, tconv_us, power_mw |
| inl | inl_lsb over 16 phases of range 0, gain and held voltages |
| conv | four codes a range, code_step_min, slope_ratio, and tconv_r0_us and tconv_r1_us at the full scale of 2T, fitted from the four conversion times (range 1 first, then range 0 right after the range settle). Its deck (conv.sp) also runs one range alone after reset, for the model bench |
| noise | sigma_t_ps, an estimate from .noise (ngspice has no periodic noise analysis), with each source and the flicker limit it uses (1 kHz); the comparator's reference is the replica itself |
| stab | pm_deg, the worst of both ranges with the capacitor held at the replica and at the replica plus the corner's full-scale ramp |
| startup | after a 1 us supply ramp, with the capacitor held mid-ramp: settle_us for the charge current, then in a second run discharge_settle_us for the discharge current and aid_pa, the start-up switch's current at the end of that run |
| gain | ratio_r0 and ratio_r1, the charge over the discharge current of each range, with the capacitor held 0.375 V above the replica and each source steered into it in its own window, starting from an operating point |
| window | decision band and boundary as the trigger steps across an edge in 10 ps steps, with the core as the load of chg |
| idis | discharge current over the real ramp in both ranges, its sag, and the ratio of the ranges against 4 |
| steer | droop_pct, the charge current at the corner's ramp top against the start of the measured half, from the slope of the capacitor, and the charge delivered in the end-of-charge crossing at T and 2T |
| rampstart | held voltage lost at the start of the ramp, at two levels in each range, and how that loss grows with the level in each range |
| settle | the first range-0 code after a change from range 1 against a settled code at the same interval |
| discard | what a trigger in the first cycle after arming leaves (stops, valid pulses) and the code of the next normal conversion |
| abort | rst_n asserted in the middle of the ramp: valid pulses of the aborted conversion, the capacitor against the replica before the next charge, and the next conversion's code |
| model | a command bench (`python3 -m tac.model`): the capacitance, the charge path at two intervals a range (charge current, chg width beyond the interval, held pedestal), the ramp start and ramp at two levels a range (loss, discharge current, dis delay), the comparator's trip delay on each range's own slope (comp_ramp deck), the four full conversions of each range on transistors (the conv deck, in one range), then the model (model/tac_model.sv) in Icarus at the same intervals and over 8192 stratified random range-0 intervals; prints error_lsb, dnl_lsb, the sixteen codes and every parameter |
| ctrl | a command bench (`python3 -m tac.ctrl`): benches/ctrl_tb.sv, the control around the model in Icarus, prints failures and reset_unknowns (doc/control.rst) |
| flow | a command bench (flow/run.sh): the control through the stock OpenROAD flow, prints setup_slack_ns, hold_slack_ns and drc_violations |
| core | inl_lsb of the drawn core alone from 16 charge times over T to 2T in range 0 (signoff/tac_core.toml) |

CI runs these benches at the three locked corners. `make crossed` runs the block benches once more
at eight crossed corners from corners/crossed.toml, outside CI, and doc/corners.rst gives the result.

Kit standard cells are simulated from the kit's own transistor netlists, which carry no junction
areas. tac_core is simulated from its extracted layout (capacitance only). Every other device of
the project's own blocks has its areas and perimeters, and the nets between blocks carry estimated
wire loads in tac_channel.

## Layout

layout/tac_core.py draws tac_core with klayout.db (`make layout`). The four charge units are split
into 16 fingers of 12.5/2.8 in one common-centroid row (11223344 44332211) with dummies at both
ends, so the range-1 unit shares the centroid of all four. The sixteen discharge devices sit in four
columns with each unit's four devices placed point-symmetric about the centre, with dummies at both
ends. The steering pair and its drivers are drawn mirror-symmetric, and the four MIM units sit in a
2x2 array with the top plate on cap. Every device array and row has its own guard ring, and every
port is labelled on metal in the top cell.

The core measures 122.9 by 118.1 um (14,505 um2, signoff's tac_core.area_um2) and its extraction
carries 840 fF of wiring capacitance (tac_core.wiring_fF), both from the clean-clone CI run of 3542f4e. The discharge
array takes four columns of four-device unit stacks with a substrate tap down each channel between
them.

![tac_core layout](plots/tac_core_layout.png)

layout/tac_comp.py draws the comparator. The input pair is drawn as D A B B A D in 5/0.5 fingers
(A on inn, B on inp) with o1 on the shared middle strip, and the mirror loads as D 3 4 4 3 D in 1/1
fingers straight under the pair, so o1 runs down between them. The dummies sit between d1 strips
with their gates on d1. The PMOS row is in an n-tap ring and the NMOS row in a p-tap ring, and the
output inverter is drawn as its two kit transistors. The wiring on o1 and o2 sets part of the
comparator's delay: with XM5's gate bar passing under its drain strip the trip read -2.20 LSB at
tt, and with the gate contacted at the far end of the device -2.03 LSB. The comparator measures 26.4 by 23.0 um (605 um2) and
carries 60 fF of wiring capacitance, 32 fF of it between vdd and vss.

layout/tac_bias.py draws the bias generator as six blocks, each in its own ring, stacked from the
reference stacks at the bottom to the pbias array at the top. In the pbias array the pbias diode
and XMP3 are split into halves and the reference stack into its two series halves, the lower row is
the upper one turned through 180 degrees about the centre, and dummies close both ends. Every finger
of the pbias diode, XMP3 and the reference stack is at least 12 um wide, in the model bin of the
charge units' 12.5 um fingers, because 6 um fingers cut the charge current by about 9% against the
schematic. The pbias capacitors sit beside
and below the array. The input mirror is a 3 by 3 arrangement of 4/8 finger pairs with dummies at
the row ends, the reference stacks are four rows of four series devices between two dummy rows
with substrate taps between the rows, and XRX has a dummy strip on each side. The bias generator
measures 95.9 by 149.6 um (14,341 um2) and carries 863 fF of wiring capacitance.

The comparator and the bias generator never carried estimated wire loads of their own. The nets
between blocks keep theirs in tac_channel and in the benches, because the channel's top level is
not drawn. The figures of this section come from `signoff run signoff/tac_comp.toml` and
`signoff run signoff/tac_bias.toml` on commits d37126c and 2c685c4 (the same layout).

![tac_comp layout](plots/tac_comp_layout.png)

![tac_bias layout](plots/tac_bias_layout.png)

