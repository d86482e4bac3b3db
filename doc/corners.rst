Crossed corners
===============

The locked corners pair slow transistors with cold, the lowest supply and the low passive corner
(ss_cold: ss, 1.62 V, 0 C, low MIM capacitance), and fast transistors with hot, the highest supply and
the high passive corner (ff_hot: ff, 1.98 V, 70 C, high). The specification allows any supply from
1.62 to 1.98 V at any temperature from 0 to 70 C, and the kit moves its passives apart from its
transistors and offers the skewed transistor corners sf and fs. This page gives each block's shortest
bench once at the crossings of those ranges. The runs are outside CI, and the locked corners and
rows stay as they are.

What ran
--------

``make crossed`` on 2026-12-20, with the circuits and layout of commit 9ac81e0, which the commit
that adds this page leaves as they are; it took 19 minutes on 8 cores, 119 CPU minutes. The core is
the one CI draws and extracts; the other blocks are their schematics, as in CI. It runs
``signoff sim corners/crossed.toml`` with the benches below at the eight corners of
corners/crossed.toml, which includes signoff/tac.toml and adds those corners, and then times the
control's routed block at four more of the kit's cell libraries.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
     - Crosses
   * - ss_cold_hv
     - ss
     - 1.98 V
     - 0 C
     - low
     - slow and cold at the top supply
   * - ss_hot_lv
     - ss
     - 1.62 V
     - 70 C
     - low
     - slow and hot at the lowest supply
   * - ss_cold_cap_high
     - ss
     - 1.62 V
     - 0 C
     - high
     - slow transistors against high passives, the smallest ramp
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 70 C
     - high
     - fast and hot at the lowest supply
   * - ff_hot_lv_cap_low
     - ff
     - 1.62 V
     - 70 C
     - low
     - the same with low passives, the largest ramp
   * - ff_cold_cap_low
     - ff
     - 1.98 V
     - 0 C
     - low
     - fast and cold, fast transistors against low passives
   * - sf_cold_lv
     - sf
     - 1.62 V
     - 0 C
     - low
     - the kit's sf, fast NMOS against slow PMOS
   * - fs_cold_lv
     - fs
     - 1.62 V
     - 0 C
     - low
     - the kit's fs, slow NMOS against fast PMOS

Which way sf and fs skew was read off one device of each kind at each process corner at 70 C, in a
probe deck that is not a bench of the project: the regular NMOS threshold is 0.52 V at sf and 0.58 V
at fs (0.55 V at tt), and the hvt PMOS threshold is 1.13 V at sf and 1.02 V at fs (1.08 V at tt).

The block benches, one each:

- stab and startup: the regulation loop of the charge source and the bias (tac_core, tac_bias)
- steer: the charge source, steering pair and capacitor; it runs at 70 C as well, for its hot row
- idis: the discharge source
- rampstart: the start of the ramp-down
- window: the window (tac_window)
- tac: the whole channel, comparator included, over one range-0 conversion at 1.5 periods
- noise: the timing-noise estimate from .noise, comparator included

The comparator has no bench of its own in the configuration, so tac and noise stand for it here.
conv, inl, settle, discard, abort and the model bench ran at the crossings only where named below,
and no mismatch samples ran.

Figures
-------

Copied from build/crossed/spec/values.csv of the run above, except the timing-noise row. That row
comes from the noise bench alone at the eight corners (``signoff sim corners/crossed.toml noise
--corner`` with the eight names ``--samples 0``) on commit 21db36f, with the drawn core, comparator
and bias, and every spectrum integrated from 1 kHz. The limits are those of the rows of
signoff/tac.toml; rows that the specification bounds at the typical corner alone (power, noise) are
given for reference.

.. list-table::
   :header-rows: 1

   * - Figure (bench), limit
     - ss_cold_hv
     - ss_hot_lv
     - ss_cold_cap_high
     - ff_hot_lv
     - ff_hot_lv_cap_low
     - ff_cold_cap_low
     - sf_cold_lv
     - fs_cold_lv
   * - Phase margin (stab), at least 45 deg
     - 89.8
     - 90.7
     - 90.8
     - 94.6
     - 95.6
     - 90.5
     - 90.4
     - 92.8
   * - Start-up to 1% (startup), at most 2 us
     - 1.68
     - 1.76
     - 1.74
     - 1.74
     - 1.74
     - 1.67
     - 1.72
     - 1.70
   * - Charge droop at the ramp top (steer), within 0.5%
     - 0.047
     - 0.326
     - 0.188
     - 0.101
     - 0.387
     - 0.067
     - 0.267
     - **0.590**
   * - Charge droop at 70 C (steer), within 0.5%
     - 0.087
     - 0.326
     - 0.137
     - 0.101
     - 0.387
     - 0.132
     - 0.208
     - **1.452**
   * - Discharge ratio error (idis), within 0.2%
     - -0.032
     - -0.011
     - -0.002
     - -0.032
     - -0.035
     - -0.045
     - -0.034
     - 0.011
   * - Discharge sag, range 0 (idis), within 0.3%
     - 0.096
     - 0.081
     - 0.045
     - 0.104
     - 0.141
     - 0.133
     - 0.133
     - -0.016
   * - Discharge sag, range 1 (idis), within 0.3%
     - 0.033
     - 0.038
     - 0.024
     - 0.051
     - 0.063
     - 0.050
     - 0.052
     - 0.023
   * - Ramp-start loss growth, range 0 less range 1 (rampstart), within 0.1%
     - 0.029
     - -0.079
     - -0.045
     - 0.064
     - 0.016
     - 0.082
     - -0.013
     - 0.012
   * - Ramp-start loss, range 0, low level (rampstart), mV, no row
     - 1.23
     - 1.51
     - 1.63
     - 1.00
     - 1.44
     - 1.31
     - 1.19
     - 5.50
   * - Code error at 1.5 periods (tac), within 40 LSB
     - 12
     - 28
     - 17
     - 16
     - 14
     - 0
     - 18
     - -3
   * - Range-0 power (tac), mW
     - 0.255
     - 0.204
     - 0.205
     - 0.207
     - 0.206
     - 0.256
     - 0.203
     - 0.206
   * - Window boundary (window), within 100 ps
     - -3.0
     - -13.2
     - -3.3
     - 17.0
     - 17.0
     - 17.2
     - 36.8
     - -13.2
   * - Window decision band (window), ps, no row
     - 0
     - 10
     - 0
     - 20
     - 20
     - 20
     - 40
     - 10
   * - Timing noise (noise), ps rms, integrated from 1 kHz (run named above)
     - 10.8
     - 11.3
     - 11.4
     - 13.9
     - 12.7
     - 10.8
     - 10.6
     - 11.4
   * - Replica, range 0 / range 1 (stab), V
     - 0.506 / 0.451
     - 0.460 / 0.396
     - 0.506 / 0.451
     - 0.418 / 0.354
     - 0.417 / 0.354
     - 0.464 / 0.409
     - 0.454 / 0.399
     - 0.514 / 0.460

Every row holds at every crossing except the charge droop at fs_cold_lv, in bold. The code error of
28 LSB at ss_hot_lv is inside the 40 LSB of the function row. signoff sim holds each crossing to
every row of its benches, so it also prints the function_typical row, whose 16 LSB the specification
bounds at the typical corner alone, as missed at ss_hot_lv, ss_cold_cap_high and sf_cold_lv; with the
charge droop, that makes ``make crossed`` exit with an error today. The window's decision band, the
steps whose edge choice is not yet settled, stays at or under 40 ps, inside the 195 ps by which the benches' phases clear a clock edge. At
fs_cold_lv the ramp start loses about 4 mV more in range 0 than at the other corners, the same at
both levels, so it moves the offset and not the linearity (growth 0.012%); it was not examined
further.

The discharge bias of commit 40b242f, with its follower loop and timed start-up switch, was run
after that with the startup bench alone at the eight crossed corners (``signoff sim
corners/crossed.toml startup``). The discharge current came within 1% in 2.15 to 3.94 us against
the 5 us of the discharge_startup row, the charge current in 1.66 to 1.73 us, and the start-up
switch was off at every corner. The table above is from the earlier bias.

What failed: charge droop at fs
-------------------------------

At the kit's fs corner, 1.62 V and low passives, the charge current at the ramp top is 0.59% under
that at the start of the measured half at 0 C and 1.45% under it at 70 C, against the 0.5% of the
charge_droop row. The replica follows the slow NMOS up and the steering switch's threshold follows
the fast PMOS down, so the 1.0 V ramp top (0.47 V of replica and 0.53 V on the low capacitance)
reaches the edge of the switch's saturation. In a probe deck made from the steer bench at fs and
70 C (schematic core), src sits at 1.169 V and the switch's Vdsat is 0.196 V at the ramp top, so it
saturates only up to 0.973 V; src rises 12 mV over the measured half, and charging src and x takes
the missing current.

Whether it reaches the specification was run at that corner, both ends of the temperature range
(``signoff sim corners/crossed.toml inl conv --corner fs_cold_lv --at temp=0,70 --samples 0``, same
commit):

.. list-table::
   :header-rows: 1

   * - fs_cold_lv at
     - INL, range 0
     - Range-0 codes
     - Range-1 codes
     - Slope ratio
     - Conversion time, range 0 / 1
   * - 0 C
     - 0.074 LSB
     - 69, 107, 144, 182
     - 64, 102, 140, 178
     - 3.958
     - 1.617 / 6.370 us
   * - 70 C
     - 0.113 LSB
     - 79, 119, 160, 201
     - 74, 115, 156, 197
     - 3.971
     - 1.737 / 6.853 us

So no row of the specification is missed there: the droop sits in the last nanoseconds of a
full-scale charge and moves the held voltage of the top intervals by a fraction of an LSB. Three
resized steering pairs did not mend it (doc/failures.rst), and the miss stays listed in
signoff/pending as crossed_fs_droop.

The control at more libraries
-----------------------------

The flow times the routed control at ss_n40C_1v60 and ff_n40C_1v95, which enclose the channel's
supply and temperature ranges except that the kit's fastest library is at 1.95 V. ``make crossed``
runs ``flow/run.sh build/flow-crossed`` with four libraries those two leave out. The script times
them after its own two, in the same way (flow/sta.tcl, same derate and constraints); they give no
figure, and a negative slack at any of them fails it. The slacks below come from the first
``make crossed`` run, which timed the libraries in a loop of its own; ``flow/run.sh build/flow-crossed
ss_100C_1v60 ff_100C_1v65 ff_n40C_1v65 tt_100C_1v80``, the command the target now runs, gave the
same slacks to 0.1 ps:

.. list-table::
   :header-rows: 1

   * - Library
     - Setup slack
     - Hold slack
   * - ss_n40C_1v60 (flow, slow)
     - 0.504 ns
     - 0.692 ns
   * - ff_n40C_1v95 (flow, fast)
     - 2.574 ns
     - 0.208 ns
   * - ss_100C_1v60
     - 1.382 ns
     - 0.677 ns
   * - ff_100C_1v65
     - 2.442 ns
     - 0.277 ns
   * - ff_n40C_1v65
     - 2.357 ns
     - 0.278 ns
   * - tt_100C_1v80
     - 2.289 ns
     - 0.339 ns

Slow and hot at the lowest supply has more setup slack than slow and cold, and fast and hot at a
low supply more hold slack than fast and cold at the top, as the flow's choice of corners assumes.
The control's logic bench (ctrl) has no process corner, so it was not rerun here.
