Design failures
===============

Each entry is a failure met while building the channel and drawing its core, with its cause and
the fix that is now in the design. Unless an entry names another run, its figures come from
`signoff sim signoff/tac.toml BENCH --corner CORNER` runs of the bench and corner it names, on the
circuit of the time.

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

Charge current drooped at the top of the ramp
---------------------------------------------
With the steer bench measuring the charge current from the slope of the capacitor, the first-cut
core drooped 1.6% at tt, 3.9% at ss_cold and 4.6% at ss_cold and 70 C between the middle and the end
of a 2T charge. The regulation loop has about 1 MHz of bandwidth, so it is frozen during a charge.
The 10/0.15 regular-Vth steering switch went into triode late in the ramp, src followed the
capacitor up, and charging src and x took current from the capacitor. The pair is now hvt 20/0.3,
whose threshold stays above the ramp top, so the on switch stays saturated and src sits flat at
1.24 to 1.33 V. The replica diode grew to 300/1 and the cascode to 40/0.5, and vxref moved 0.05 V
closer to vdd. Two other pairs were tried first: an lvt 20/0.35 pair in triode drained the capacitor
back through the switch at the end of charge (a crossing charge of 225 fC), and regular-Vth pairs of
20 and 40 um left 0.73% and 1.11% of droop. Pairs wider than 20 um drooped more, because their
overlap capacitance on cap changes with the ramp.

Headroom at ss_cold stays under the aimed 0.15 V
------------------------------------------------
At the ss_cold ramp top src sits 0.097 V under x, not the 0.15 V aimed at (0.164 V at 70 C). At
1.62 V the stack cannot fit a saturated switch whose threshold clears the 1.03 V ramp top and a
saturated cascode under an x of at most about 1.42 V. At that corner the cascode runs in triode and
the saturated switch cascodes the units. The charge current still holds within 0.33% over the
ramp. The three attempts are the three pairs of the note above. The replica sits at 0.50 V at
ss_cold, not 0.45 V, because the ss_cold range-0 and the ff_hot range-1 levels of an lvt diode stay
about 0.15 V apart, and a lower one would put the ff_hot range-1 replica under the 0.30 V that the
discharge stack needs.

Discharge dumps leaked at ff_hot
--------------------------------
The three PMOS dump devices of the discharge source leaked 2.2 nA each into the unit drains in
range 0 at ff_hot, which took the 4:1 step to 3.96. Dump NMOS placed straight on the unit drains
then raised those drains by 0.8 V in range 1 and kicked ndis by 2.6 mV, still 0.5% low at the end of
the range settle. Each unit now keeps its own cascode, and the dumped units leave through cascodes
of their own (XMJ2 to XMJ4) and NMOS switches whose gates sit 0.2 V under their sources in range 0.
They leak femtoamperes, the unit drains stay put in both ranges, and the kick on ndis is 0.36 mV.

Floating cascodes in range 1
----------------------------
With series range switches under the cascodes, the cascodes of the dumped units had floating
sources in range 1 and turned on as dout fell, adding their channel capacitance to dout. The
current drawn from the capacitor dropped 2.3% near the bottom of the ramp at ff_hot. Their gates
(gk) are now grounded in range 1.

Ramp start took charge that depended on range and level
-------------------------------------------------------
dout and the nodes above the cascodes were parked at the replica level and were charged from the
capacitor when dis rose, 1.16% of the held level in range 0 against 0.29 to 0.45% in range 1 at
tt. The cascodes now sit directly on the unit drains with their drains all on dout, and they are
narrow and the steering pair minimum size, so only dout swings at the edge and it carries the same
capacitance in both ranges. A version that switched the cascode gates with dis drew 10 to 13 fC from
vcasn at every ramp start, which the long unit stacks turned into tails of over 100 ns. The charge
taken at the ramp start comes back as the parked nodes discharge into the capacitor over the ramp,
so the trip time is set by the source current alone.

Steer bench lost its probes
---------------------------
Once tac_core held its parts, the steer bench could no longer probe device currents, and it could
not read them on an extracted netlist either. It now pushes a known 64 uA into the capacitor with
the source parked, to map voltage to charge, and takes every current from the slope of v(cap).

Layout: guard ring corners and rails
------------------------------------
The first drawn core failed DRC where the vertical sides of a guard ring stopped short of the
horizontal ones (m1.2 notch), where a via2 pad on a supply riser sat 110 nm from a via1 pad (m2.2),
and, in Magic's rules, where the ring height followed the metal strips instead of the diffusion
(diff/tap.3). The ring sides now run full length, the risers keep 2 um from the rows, and the ring
takes its height from the device extents.

LVS refused the wire-load capacitors
------------------------------------
The estimated wire loads of tac_core (Cw1 to Cw3) are ideal elements, which LVS refuses. They were
removed once the core was drawn, because its extraction now gives the real wiring capacitance.

Window boundary moved once the bench had the real load
------------------------------------------------------
The window bench loaded chg with 20 fF and placed the decision boundary 17 ps after the clock edge.
In the channel chg drives the core's two steering drivers and 12 fF of wiring, so chg came about
50 ps earlier against the replica path, and a trigger 50 ps after an edge charged to the next edge
but one and read 121 LSB low at tt. The window bench now loads chg with the core and the channel's
wire loads, which put the boundary at 77 ps. The replica flip-flop's load was cut from 20 to 11 fF,
which puts the boundary 7 to 17 ps after the edge at the three corners.

First layout slowed the steering edges
--------------------------------------
In the first drawn core gcap and grep each carried about 30 fF of wiring and chg about 25 fF.
The steering drivers pull up through deliberately weak 0.42/0.5 PMOS, so on that layout the
capacitor started charging about a nanosecond late at tt. The core bench read 1.26 LSB of INL at tt
and 3.75 LSB at ss_cold there, with the circuits as they were before the repairs, so the slow edges
and the droop of the old steering pair add up in those figures. The drivers now sit next to the
pair, mirror-symmetric, with gcap and grep under 3 fF each.

Shorter conv slots lost a conversion
------------------------------------
Cutting each conv slot by ten cycles (to 128 t/T + 35) kept every code on the landed schematic at tt
and ss_cold, but on the extracted core one mismatch sample at tt converted about 16 counts longer,
its valid came only four cycles before the next trigger, and the control had not re-armed, so that
trigger was ignored. The slots are back at 128 t/T + 45 cycles.

Ramp-start loss grew faster in range 1 on the extracted core
-------------------------------------------------------------
The first extraction of the repaired core missed the rampstart_growth row by up to 0.16% (ss_cold),
with losses about three times the schematic's. The dout straps ran 1 um from the unit-drain straps of
the neighbouring cascodes and coupled 1.5 fF into m2 to m4. When dout stepped up at the ramp start,
that charge came back through the cascodes in range 0 but went to vdd through the dump cascodes in
range 1. dis_b had its riser at the far side of the core and 41 fF of wiring, so it fell 0.2 ns after
dis, both steering switches conducted, and the capacitor discharged into the replica by an amount
that depends on the range through the replica level. dout is now joined inside the row's ring
(2.7 fF), the cascodes are ordered so that m2 does not cross dout, and dis_b is routed beside its
inverter (13 fF). The row is met at every corner, with ss_cold closest at -0.092%.

Slope ratio spread wider than budgeted
--------------------------------------
signoff draws mismatch for each device of the extracted core, so redrawing the layout renumbered the
devices and drew new samples. The first drawn layout gave slope ratios of 3.90 to 4.06 over the ten
samples and the second 3.93 to 4.13, one sample over the 4.12 limit. The discharge 4:1 ratio alone
spreads 0.82% rms over ten samples at tt (`signoff sim signoff/tac.toml idis --corner tt --samples
10` on commit 7620b18), about twice the 0.43% that the matching
budget gave each source, so the two-device NMOS stacks of 65 um2 match worse than planned. Each unit
is now four 4.8/13.5 devices in series (259 um2, four times the area at the same W/L), drawn as four
columns of one common-centroid array, with the discharge reference in tac_bias grown to match. Over
40 samples at tt the ratio error spread fell from 0.66% to 0.26% standard deviation, and its range
from -1.48 to +1.39% to -0.45 to +0.59% (`signoff sim signoff/tac.toml idis --corner tt --samples
40`, before the change on commit 2a95cf0 and after it on the files of commit 907729d). The core grew from 12,141
to 14,505 um2.

Comparator lag on the ramp
--------------------------
The second stage's 4/0.5 NMOS sank far more than the 8 uA of its PMOS load with o1 at the
first-stage mirror's level, which gave the comparator a static offset of +1.9 mV at tt (+3.1 mV at
ff_hot). That offset partly cancelled the comparator's lag on the range-0 ramp and overcompensated it
on the slower range-1 ramp, so the trip came 5 ns late in range 0 and 8 ns early in range 1 (36 ns
early at ff_hot). The NMOS is now 3.2/1, 8/5 of the mirror device at the same length, and the static
offset is within 0.2 mV at the three corners. What remains is the lag itself, about 12 ns on the
range-0 slope and 18 to 20 ns on the range-1 slope at every corner (comp_ramp deck in a scratch
configuration at each corner). The model takes the trip delay of each range from that deck.

Model count on a clock edge
---------------------------
The first model computed its count from the trip time in real arithmetic, but scheduled the trip on
the simulator's 1 ps grid. For an interval of 1.5 periods the computed trip fell 4 fs after ramp edge
192 and the scheduled one exactly on it, where the control sampled it, so the model expected count 194
and the control gave 193 (ctrl bench). The model now rounds the trip to the grid first and moves a trip
that meets an edge one grid step later, and the case stays in the ctrl bench.

Model two counts low at ss_cold
-------------------------------
The first model took the ramp-start loss as the rampstart bench defines it, the held level less the
ramp fitted 100 to 250 ns after the dis edge and extrapolated back to it, and the discharge current
from the difference of the two levels' crossing times. With the larger discharge units the nodes
that the ramp start disturbs take about 300 ns to settle at ss_cold, so that fit still sees them,
and part of the loss comes back before the crossing. The extrapolated loss at the low range-0 level
was 2.24 mV where the crossing showed 0.94 mV, and the model read one to two counts under the
transistors in range 0 at ss_cold (model bench in the clean-clone run of 722c5e1). The model now
takes the discharge current from the steady slope over 40 to 90% of the long ramp, and the loss at
each level as the held level less that current over the time to the crossing. On the same run's
files this gives codes within one count of the transistors at the three corners, and the clean-clone
run of 3542f4e reads 0, 1 and 1 LSB at tt, ss_cold and ff_hot.

Charge current drooped at the fs crossing
-----------------------------------------
At the kit's fs corner (slow NMOS, fast PMOS), 1.62 V and low passives, the steer bench on the
extracted core read 0.59% of droop at 0 C and 1.45% at 70 C against the 0.5% of the charge_droop row
(``make crossed``, doc/corners.rst). The lvt replica follows the slow NMOS up to 0.47 V at 70 C and the
hvt switch's threshold follows the fast PMOS down to about 1.0 V, so the 1.0 V ramp top reaches the
edge of the switch's saturation, src follows the capacitor up by 12 mV, and charging src and x takes
the missing current. Three resized pairs were run on the schematic core, steer bench, at fs_cold_lv
and at ss_cold, both at 70 C, in copies of the project; the drawn 20/0.3 pair reads 1.64% and 0.39%
there:

- 24/0.35: 1.38% and 0.39%, with the step at the charge start growing from -1.1% to -2.0%;
- 30/0.4: 1.32% and 0.48%, start step -3.7%;
- 40/0.5: 1.46% and 0.99%, start step -5.7%.

A longer switch raises its threshold (about 40 mV at L = 0.5 in a probe at fs and 70 C), but it must
be wider for the same current, which adds capacitance on src and on the capacitor and raises src
toward x, so ss_cold loses what fs gains. The pair stays 20/0.3. A replica 30 to 50 mV lower would
clear the switch at fs but take the ff_hot range-1 replica (0.354 V at 1.62 V) to the 0.30 V that the
discharge stack needs. No row of the
specification moves at that corner (INL 0.11 LSB, slope ratio 3.97), and the miss stays listed as
crossed_fs_droop.

Held-voltage step at 1.5 periods came from the time-step control
----------------------------------------------------------------
With the triggers of the inl bench moved to (k + 0.8) T/16 after the clock edge (``signoff sim
signoff/tac.toml inl --corner tt --samples 0 --at phase_fraction=0.8`` on commit aa32601, extracted
core), phases 5 and 6 held 0.07 LSB (about 140 uV, 0.22 fC) more than a line of common slope through
phases 7 to 10. The same command at ss_cold put phases 4 to 6 0.12 LSB above phases 7 to 9. The
LSB here is the bench's own gain times 48.8 ps (1.875 mV at tt, 2.06 mV at ss_cold). In these phases
the falling clock edge at T/2 after the trigger's edge switches the clock gate, the replica
flip-flop, its clear pulse and FF1 while the charge path is still settling, between the switch
turning on (0.6 ns after the trigger) and about 1.5 ns after the trigger.

The circuit does not carry that edge into the charge. ngspice's time-step control loses a little
charge during that settling, and the edge makes it lose less. The figures below come from copies of
the deck that signoff wrote for the tt run, limited to phases 5 to 10 and run by ngspice outside the
tree. With the bench's own settings (reltol 1e-4, trtol 7, 0.5 ns step cap), phase 8 takes at most
two time points per 100 ps from 0.9 to 1.3 ns after its trigger. By 1.3 ns it lags a reltol 1e-6 run
by 176 uV. Phase 5 takes five to seven points per 100 ps there, because the window's cells switch in
that span, and it lags by only 57 uV. The rising edge a period later falls in the same span for
phases 13 and 14, which sit 0.02 to 0.03 LSB high in the bench run.

.. list-table:: Step of phases 5 and 6 over phases 7 to 10, tt, copies of the bench deck
   :header-rows: 1

   * - Setting
     - Step, LSB
     - Time points, phase 5
   * - The bench's own
     - 0.074
     - 1,972
   * - 50 ps step cap
     - 0.040
     - 3,600
   * - Breakpoints every 50 ps from 0.4 to 2 ns after the trigger
     - 0.033
     - 2,078
   * - trtol 1 (xtrtol not set)
     - 0.025
     - 3,751
   * - reltol 1e-5
     - 0.017
     - 4,263
   * - reltol 1e-6, 0.1 ns step cap
     - 0.003
     - 10,187

At reltol 1e-6, phase 5 aligned at its trigger with phase 8 ends its charge 0.002 fC apart, so no
path in the circuit moves the charge measurably. The largest disturbance left is a 2.3 mV kick on
chg from FF1's D input as its master latch opens, and gcap moves by 0.3 mV meanwhile. At ss_cold a
reltol 1e-6 copy of phases 4 to 9 leaves a step of 0.006 LSB. At the bench's settings, a kit
inverter on its own supply, joined to nothing in the channel and switching 1 ns after the trigger,
raised phases 7 and 8 by 0.03 LSB.

The circuit and the bench stay as they are. The settings that bring the step under 0.03 LSB take
about twice the time points of the inl bench and three times its run time in these runs, and reltol
1e-6 takes five times the points. The error adds to the INL that the bench reads (0.048 LSB at tt
and 0.101 LSB at ss_cold in the clean-clone run of 3542f4e, and the step in doc/plots/inl.png), and
that INL stays well under the 0.5 LSB of the stretch row. The trigger's place within each sixteenth
is the inl bench's phase_fraction parameter (0.5 by default), so the run can be repeated.

Discharge bias loop rang
------------------------
The first follower loop on ndis had 0.9 pF of NMOS gate on dref and crossed over near 1 MHz with -14
to -18 deg of phase margin (a probe deck that breaks the loop at the follower's gate, at the three
corners). In the gain bench the discharge current swung between 490 and 520 nA at tt with a period
near 1 us. Each reference stack spreads its channel charge over four devices, and its current lags
its gate by 42 deg at 400 kHz and 87 deg at 1 MHz (.ac of one stack with its drain held, tt). dref
now has 3 pF behind 100 kOhm, which puts the crossover at 400 to 418 kHz with 74.5 to 76.1 deg (same
probe deck, commit 40b242f).

Discharge bias started from below
---------------------------------
Without a start-up aid the loop's capacitor is charged from the 0.5 uA reference alone. In the
startup bench the discharge current then took 8.3 to 9.1 us to settle at the three corners, and the
charge current 3.6 to 3.8 us, because the reference stack on pbias pulled it while dref crept up
(``signoff sim signoff/tac.toml startup`` with the start-up switch's gate tied to vdd, on the tree
of commit 40b242f). Timed current pulses into dref did not help from below either. The reference
stacks respond slowly at small currents, so the loop overshot on the way up, and a pulse that ended
early left ndis to climb the rest at the reference current (4.2 to 7.5 us at the three corners,
probe decks with ideal pulses). The start-up switch now holds the capacitor at vdd, and ndis settles
from above, where the stacks carry more than their current and respond fast. With a 16 uA sink under
the follower ndis fell too slowly, the stacks ran the capacitor down below its level, and the
discharge current undershot to about 20% of its value at ff_hot and settled only at 5.4 us (probe
deck at the three corners). The sink is now 40 uA, which gave 2.8 to 3.4 us in the startup bench on
that commit's schematic bias.

Larger discharge reference slowed the charge start-up
-----------------------------------------------------
A reference stack of twelve 18.75/2.8 devices (630 um2) put the charge start-up at 2.36 us at
ss_cold, over the 2 us of the startup row, and at 1.98 us with the pbias capacitors cut by the
stack's area (``signoff sim signoff/tac.toml startup --corner ss_cold`` on the tree of commit
40b242f with the larger stack). In a probe of the charge run at ss_cold, pbias then settled with
about twice the time constant. The stack now has eight 12.55/2.8 devices (281 um2) with the
capacitors cut by the same area, and settle_us is 1.66 to 1.70 us, against 1.68 to 1.73 us before.
Op-point estimates over 30 samples gave a gain spread of 0.63, 0.54 and 0.45% for eight, ten and
twelve devices, and the gain bench read 0.57% for eight and 0.60% for ten on their own draws. Most
of what remains comes from the charge units and the offset of their regulation loop (about 10 mV rms
on x), so eight devices were kept.

Drawn bias raised the ramp-start loss growth
--------------------------------------------
With the comparator and the bias generator drawn, the rampstart_growth row read 0.103% at ff_hot
against its 0.1% (``signoff sim signoff/tac.toml rampstart`` at the three corners, -0.050% at
ss_cold). The drawn comparator alone left it at 0.057%, and the drawn bias alone gave 0.105%. In
hand runs of the ff_hot deck with capacitors taken out of the extracted bias netlist, removing all
of them gave 0.062% and removing only the 18 on vcasn (63 fF, a third of it to vss and the rest to
nbias, ndis and dref) gave 0.075%. The discharge cascodes kick vcasn at every ramp start, and the
diode XMV holds it through only 0.8 uA. A bypass on vcasn made the row fall steadily, 0.096, 0.078,
0.064 and 0.049% for an ideal 0.5, 1, 2 and 10 pF, while four times the diode current with 2 pF gave
0.090%. A drawn 2 pF bypass slowed vcasn's start-up, and the charge current then took 2.19 us to
settle at ss_cold against the startup row's 2 us. A second timed switch that held vcasn high through
the start-up brought that back to 1.73 us but kept the discharge settle at 4.54 us at ff_hot. The
bias generator now has 120 um2 of NMOS gate on vcasn (XMCV, about 1 pF),
which gives 0.080% at ff_hot and -0.072% at ss_cold, with the charge settle at 1.52 to 1.70 us and
the discharge settle at 3.21 to 4.07 us (``signoff sim signoff/tac.toml rampstart startup`` at the
three corners).
