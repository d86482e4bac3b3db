Design failures
===============

Each entry is a failure met while building the first cut of the channel, with its cause and the fix
that is now in the design.

Discharge reference 65% high
----------------------------
The 0.5 uA reference for the discharge units came from a 1.56 um wide PMOS on pbias, sized as 1/32 of
a charge unit. Narrow-width effects made it conduct 0.82 uA, so the charge-to-discharge ratio was 89
instead of 128. The device is now 1.1/3.7 um, tuned at tt to a ratio of 128.5. Its ratio still moves
with the corner, because the narrow device does not track the wide units.

Cascode reference too close to vdd
----------------------------------
vxref sat only 0.12 V under vdd, because res_high_po has about 375 Ohm a square and not the assumed
1 kOhm. The charge units left saturation and the source gave 57 uA. The resistor is now 37 um long,
which puts vxref 0.31 V under vdd.

Range change disturbed the bias for microseconds
------------------------------------------------
Switching units off by their gates pulled pbias up by 100 mV and nbias of the discharge units down by
far more on the return to range 0. The charge current took 1.1 us and the discharge current 3.7 us
to settle within 0.2%. Both sources now keep every unit on and dump the unused ones at their drains
(to vss for the charge units, to vdd above the cascodes for the discharge units). The charge current
settles within 0.2% in 0.3 us at tt, the discharge current at once, and the control's range settle is
128 cycles.

Simulation too slow for CI
--------------------------
The first whole-channel run took 12 minutes for 1.6 us of transient. The window's flip-flops toggled
on every clock edge through the ramp and forced steps of a few tens of ps. The window now gates its
own clock with an AND gate from arming until stop falls, and the trigger passes an identical gate.
The benches also start the trigger soon after arming and stop the transient soon after valid.

Transient step capped the internal step
---------------------------------------
In ngspice the step given to .tran also caps the largest internal step, so a 20 ps step gave about
24 s a simulated microsecond. The decks use 0.5 ns, and edges are still resolved by the local
truncation error control.

Replica edge before the decision point
--------------------------------------
With only the load of chg on the replica flip-flop, FF1 sampled 50 to 140 ps before the true edge,
because its own setup time was not covered. 10 fF more on the replica output centres the boundary
at every corner.

Reset switch still closed at the start of charge
------------------------------------------------
rstcap opened 0.26 to 0.43 ns after chg rose, so the first charge went through the closed reset
switch into the replica. The trigger itself now counts as started, so the switch opens before chg.

Control hung on the bridge defaults and a 10 ps step
----------------------------------------------------
With .tran 10p ngspice stopped with "timestep too small" on a clock edge while d_cosim was in the
deck. Larger steps run clean. The bridges use levels from vdd and 10 ps delays, since the XSPICE
defaults (2.0 V input high, 1.0 V output high, 1 ns) never read a 1 at 1.62 V.

A range-1 release waited as for a range change
----------------------------------------------
After reset the control took the range as 0, so a release with rng high waited the whole range
settle. The control now takes the range found in the first cycles after reset as applied.

Noise analysis with no AC input
-------------------------------
.noise refuses an input source without an AC value, and the same AC value then corrupts any later
.ac run in the deck. The noise deck gives the bias source an AC value and clears it before the
gain and capacitance runs.

Icarus reported every concatenation as unknown
----------------------------------------------
$isunknown on a concatenation returned true in Icarus 13, so every cycle counted as a reset unknown.
The testbench XOR-reduces the outputs and compares the result with 1'bx.

vlnggen hid its library
-----------------------
vlnggen names the library after its first .v argument, so .sv sources gave a hidden file. The build
joins the sources into one .v file and passes -sv.
