circa-stamp TAC channel
=======================

circa-stamp is one channel of a time-to-amplitude converter with Wilkinson single-slope read-out
for SKY130. It measures the interval from a photon trigger to the second rising clock edge after
it and gives it out as an 8-bit code, with no trim. You place one channel under each pixel group of
a SPAD matrix, as the fine-time stage of a TOF-PET readout, and you feed it the system clock, a
bias current and the trigger.

A trigger steers a 64 uA charge current onto a 1.6 pF MIM capacitor until the second clock edge.
The held voltage is then ramped back to its start level by a current 128 times smaller while the
control counts clock edges, so the interval is stretched 128 times. The code is that count less a
pedestal of 64. The charge source is never switched off: between conversions it runs into a
replica load at the reset level, so every charge starts from a settled current.

Ranges
------

.. list-table::
   :header-rows: 1

   * - Range
     - rng
     - Clock
     - Full scale
     - LSB
     - Charge current
     - Discharge current
   * - 0
     - low
     - 160 MHz
     - 12.5 ns
     - 48.8 ps
     - 64 uA
     - 0.5 uA
   * - 1
     - high
     - 40 MHz
     - 50 ns
     - 195 ps
     - 16 uA
     - 0.125 uA

The interval you measure lies in the upper half of the range, from one clock period T to 2T, which
lands near codes 64 to 192. Full scale puts 800 fC on the capacitor, a ramp of 0.5 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - ibias
     - input, current
     - bias current into the channel, 8 uA, sunk by an NMOS diode to vss
   * - clk
     - input
     - system clock, 160 MHz in range 0 and 40 MHz in range 1
   * - trig
     - input
     - photon trigger, rising edge starts the charge
   * - rng
     - input
     - range select, low for range 0, asynchronous
   * - rst_n
     - input
     - reset, active low, asynchronous
   * - code[7:0]
     - output
     - count less 64, clamped to 0 to 255, held until the next conversion
   * - valid
     - output
     - high for one clock period when a new code is out

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - ibias
     - 8 uA into the pin, from a source of high output impedance tied to vdd
   * - clk
     - 160 MHz in range 0, 40 MHz in range 1, 50% duty cycle, edges of 100 ps through 1 kOhm
   * - trig
     - edges of 100 ps through 1 kOhm, high for at least 1 ns
   * - rst_n
     - low across at least two rising clock edges
   * - Loads on code and valid
     - 10 fF each, as simulated, driven by the control's output bridge

The channel was simulated only with 8 uA on ibias. The charge and discharge currents are both
mirrored from it, so the gain of the code rests on their ratio, but the headroom of the charge
source and the conversion time have not been simulated away from 8 uA. Between channels that ratio,
and so the gain of the code, spreads 0.57% rms, about 1 LSB at 1.5 periods (row gain_spread, 30
fixed-seed mismatch samples at tt in the gain bench on commit 40b242f). The trigger flip-flop needs
a pulse of 0.36 ns in the kit's slow 1.60 V library, and the benches use pulses of 3 ns.

Beyond the three corners of the table below, each block's shortest bench ran once at eight crossed
corners: slow and fast transistors at the other end of the supply or temperature range, against the
other passive corner, and the kit's skewed sf and fs (doc/corners.rst, ``make crossed``). Every row
that applies beyond the typical corner held there except one: at fs (slow NMOS, fast PMOS), 1.62 V
and low passives, the charge current droops 0.59% at 0 C and 1.45% at 70 C at the very top of a
full-scale charge. At that corner the inl and conv benches still read an INL of 0.11 LSB at most,
increasing codes and a slope ratio of 3.96 to 3.97, so no row of this datasheet is missed there.

Conversion timing
-----------------

The diagram shows one conversion, with edges counted from the edge A that raises arm. The trigger
arrives between edges A+1 and E1, and the charge runs from the trigger to the second edge after it
(E2). The control first samples stop at E3, holds for four cycles and starts the ramp at E8.

::

   edge     A   A+1 E1  E2  E3  E4              E8                       V   V+1                 V+6
   clk     _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾| ... _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|
   arm     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________________________ ... ______________________________________|‾‾‾‾‾
   trig    _______|‾|__________________________________ ... ____________________________________________
   chg     _______|‾‾‾‾‾‾|_____________________________ ... ____________________________________________
   stop    ______________|‾‾‾‾‾‾‾|_____________________ ... ____________________________________________
   dis     ______________________________________|‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________
   trip    ____________________________________________ ... ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   valid   ____________________________________________ ... ______________|‾‾‾|_________________________
   code    = previous code ============================ ... =============X new code ====================

The ramp ends at the third edge after the comparator trips (two synchroniser stages), where valid
rises and the new code appears. valid stays high for one period, and code is held until
the next conversion ends. Capture code on the rising clock edge that samples valid high. The
channel re-arms six edges after valid, and a trigger is accepted from the edge after that.
A trigger whose stop is first sampled at the third edge after arming or earlier is discarded
without a code, because it may have met the arming edge.

At full scale (2T) the first edge that accepts the next trigger comes 1.81 us after a trigger in
range 0 and 7.16 us after it in range 1 at ff_hot, the corner with the longest conversion, so the
channel converts periodic events at up to about 550 kHz in range 0 and about 140 kHz in range 1.
In simulation, valid and the new code are driven by the control's output bridge, 150 to 194 ps after
the clock edge (tac bench). On the chip they come from the routed control, whose clock-to-output
delay is not given here.

A trigger while the channel is not armed does nothing, because the trigger flip-flop takes arm as
its data. A second trigger during the charge does nothing either.

Range change and reset
----------------------

rng is asynchronous and passes two flip-flops on clk. A change aborts the conversion in progress
without a code, and the channel re-arms 128 periods of the new clock later, so change the clock and
rng together and drop the triggers of those 128 periods. Both sources keep every unit biased in both
ranges, so the first code after the settle reads like a settled one (row range_settle).

rst_n clears the control and the window at once. Hold it low across at least two rising clock edges.
Every output is known while rst_n is low, with code at 0, valid, arm and dis low and the capacitor
reset closed, and the channel arms at the fourth rising edge after rst_n rises. A reset in the
middle of a ramp gives no code, and the next conversion is normal (rows abort_valid, abort_restart
and abort_function).

Power-up
--------

After a 1 us supply ramp, the charge current is within 1% of its final value 1.52 to 1.70 us after
the ramp starts, and the discharge current 3.21 to 4.07 us after it, at tt, ss_cold and ff_hot
(rows startup and discharge_startup, ``signoff sim signoff/tac.toml startup --corner
tt,ss_cold,ff_hot`` on commit 6dc1673, with the drawn bias generator, core and comparator
extracted). These times hold with 8 uA on ibias from the start of the ramp. A start-up switch in
tac_bias holds the discharge bias high until a timer charged from the bias runs out, about 1.2 us
after the supply starts (the same deck with the timer recorded), and the bias then settles from
above. The switch stays off after that (row startup_switch_off).

The timer counts from the supply ramp, so a slower ramp leaves more of the settling to the bias
loop. Leave 5 us between the supply reaching its level and the first trigger whose code you keep,
after a supply ramp of 1 us. After ramps of 5 to 10 us this wait fails, because at tt and ss_cold
the discharge current is still settling 5 us after the supply is up.

Performance
-----------

The figures below come from the clean-clone run of ``.ci/run`` on commit 3542f4e (2026-12-20), in
which ``signoff run signoff/tac.toml`` ran every bench at three corners: tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, low MIM capacitance) and ff_hot (1.98 V, 70 C, high MIM capacitance), with ten
fixed-seed mismatch samples at tt for the slope ratio. Every transistor figure comes from the
extracted layout of the core (capacitance only) with the bias, comparator, window and the control's
buffers from their schematics. Where says which netlist or model a row ran on. The timing-noise row
is the exception: it comes from the noise run given under Timing noise.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Corner
     - Least
     - Greatest
     - Status
     - Where
   * - Code error of one range-0 conversion at 1.5 clock periods, typical
     - at least -16, at most 16
     - 13
     - LSB
     - tt
     - 13
     - 13
     - met
     - extracted core
   * - Code error of one range-0 conversion at 1.5 clock periods
     - at least -40, at most 40
     - 15
     - LSB
     - ff_hot
     - 13
     - 15
     - met
     - extracted core
   * - Analog channel power, range 0, 1.8 V, 27 C
     - at most 0.6
     - 0.23057
     - mW
     - tt
     - 0.23057
     - 0.23057
     - met
     - extracted core
   * - INL, range 0, end-of-charge voltage, gain and offset fitted, no trim
     - at most 2
     - 0.10069
     - LSB
     - ss_cold
     - 0.025316
     - 0.10069
     - met
     - extracted core
   * - INL, range 0, end-of-charge voltage (stretch)
     - at most 0.5
     - 0.10069
     - LSB
     - ss_cold
     - 0.025316
     - 0.10069
     - met (stretch)
     - extracted core
   * - Smallest code step between the four full conversions, both ranges
     - at least 1
     - 40
     - LSB
     - tt
     - 40
     - 41
     - met
     - extracted core
   * - Code slope ratio, range 0 over range 1, no trim
     - at least 3.88, at most 4.12
     - 3.9618
     -
     - ff_hot
     - 3.9618
     - 4.0096
     - met
     - extracted core
   * - Code slope ratio, range 0 over range 1, fixed-seed mismatch
     - at least 3.88, at most 4.12
     - 4.0592
     -
     - tt sample 5
     - 3.9419
     - 4.0592
     - met
     - extracted core
   * - Full-scale conversion time, range 0
     - at most 2
     - 1.7665
     - us
     - ff_hot
     - 1.7485
     - 1.7665
     - met
     - extracted core
   * - Full-scale conversion time, range 1
     - at most 7.5
     - 6.9805
     - us
     - ff_hot
     - 6.8244
     - 6.9805
     - met
     - extracted core
   * - Input-referred timing noise, range 0, estimate from .noise (Timing noise below)
     - at most 15
     - 11.226
     - ps
     - tt
     - 11.226
     - 11.226
     - met
     - extracted core, comparator and bias
   * - Phase margin of the regulated-cascode loop, both ranges, both ends of the ramp
     - at least 45
     - 90.304
     - deg
     - ss_cold
     - 90.304
     - 95.996
     - met
     - extracted core
   * - Supply ramp to charge current within 1% of final
     - at most 2
     - 1.7307
     - us
     - ss_cold
     - 1.6783
     - 1.7307
     - met
     - extracted core
   * - Model against transistors, four full conversions in each range
     - at most 1
     - 1
     - LSB
     - ss_cold
     - 0
     - 1
     - met
     - model and extracted core
   * - DNL on the model (stretch)
     - at most 0.3
     - 0.041723
     - LSB
     - ss_cold
     - 0.02602
     - 0.041723
     - met (stretch)
     - model
   * - Self-checking control bench around the model
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
     - RTL and model
   * - Unknown outputs after reset, Icarus
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
     - RTL and model
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0
     - 0.5038
     - ns
     - tt
     - 0.5038
     - 0.5038
     - met
     - routed control
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0
     - 0.2077
     - ns
     - tt
     - 0.2077
     - 0.2077
     - met
     - routed control
   * - Routing violations after detailed routing
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
     - routed control
   * - First range-0 code after a change from range 1, against a settled code at the same interval
     - at least -1, at most 1
     - 0
     - LSB
     - tt
     - 0
     - 0
     - met
     - extracted core
   * - Valid pulses from a trigger in the first cycle after arming
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
     - extracted core
   * - Stops raised by the trigger in the arming cycle, so the discard case really ran
     - at least 1
     - 1
     -
     - tt
     - 1
     - 1
     - met
     - extracted core
   * - Window decision boundary after the clock edge
     - at least -100, at most 100
     - 17.199
     - ps
     - ff_hot
     - -3.2754
     - 17.199
     - met
     - extracted core
   * - Valid pulses from a conversion aborted by rst_n in the ramp
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
     - extracted core
   * - Capacitor against the replica before the next charge, after a reset in the ramp
     - at most 0.98
     - 1.5882e-05
     - mV
     - ss_cold
     - 1.0405e-06
     - 1.5882e-05
     - met
     - extracted core
   * - Code error of the conversion after a reset in the ramp
     - at least -40, at most 40
     - 15
     - LSB
     - ff_hot
     - 13
     - 15
     - met
     - extracted core
   * - Charge current at the corner's ramp top against the start of the measured half
     - at least -0.5, at most 0.5
     - 0.30766
     - %
     - ss_cold
     - 0.021064
     - 0.30766
     - met
     - extracted core
   * - Charge current at the ramp top against the start of the measured half, slow at 70 C
     - at least -0.5, at most 0.5
     - 0.32603
     - %
     - ss_cold temp=70
     - 0.32603
     - 0.32603
     - met
     - extracted core
   * - Discharge current of range 0 over range 1, against 4, over the real ramp
     - at least -0.2, at most 0.2
     - -0.035159
     - %
     - ff_hot
     - -0.035159
     - -0.0002687
     - met
     - extracted core
   * - Discharge current change over the range-0 ramp
     - at least -0.3, at most 0.3
     - 0.10271
     - %
     - ff_hot
     - 0.046902
     - 0.10271
     - met
     - extracted core
   * - Discharge current change over the range-1 ramp
     - at least -0.3, at most 0.3
     - 0.050739
     - %
     - ff_hot
     - 0.026137
     - 0.050739
     - met
     - extracted core
   * - Growth of the ramp-start loss with the held level, range 0 less range 1
     - at least -0.1, at most 0.1
     - 0.059782
     - %
     - ff_hot
     - -0.055163
     - 0.059782
     - met
     - extracted core

Per corner
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Codes of the four range-0 conversions (conv)
     - 80, 121, 161, 203
     - 81, 122, 163, 203
     - 81, 122, 163, 206
   * - Codes of the four range-1 conversions (conv)
     - 75, 116, 157, 198
     - 74, 115, 155, 196
     - 76, 118, 160, 202
   * - Code slope ratio, range 0 over range 1 (conv)
     - 3.990
     - 4.010
     - 3.962
   * - Code error of one range-0 conversion at 1.5 periods (tac), LSB
     - 13
     - 14
     - 15
   * - INL, range 0, end-of-charge voltage (inl), LSB
     - 0.048
     - 0.101
     - 0.025
   * - Held-voltage gain, range 0 (inl), mV/ns
     - 38.4
     - 42.2
     - 34.7
   * - Conversion time at 2T, range 0 (conv), us
     - 1.749
     - 1.753
     - 1.766
   * - Conversion time at 2T, range 1 (conv), us
     - 6.878
     - 6.824
     - 6.980
   * - Trigger to the first edge that accepts the next trigger, 2T, range 0 (conv time plus seven periods), us
     - 1.79
     - 1.80
     - 1.81
   * - Trigger to the first edge that accepts the next trigger, 2T, range 1 (conv time plus seven periods), us
     - 7.05
     - 7.00
     - 7.16
   * - valid and code after the clock edge, from the control's output bridge (tac), ps
     - 167
     - 194
     - 150
   * - Range-0 power (tac), mW
     - 0.231
     - 0.204
     - 0.257
   * - Model less transistors, worst of eight (model), LSB
     - 0
     - 1
     - 1

The codes are those of the conv bench, which converts range 1 first and range 0 right after the
range settle. The gain and offset are not trimmed, so the code at a given interval moves by a few
LSB with the corner, while the INL stays within 0.11 LSB.

Power
~~~~~

The analog channel takes 0.231 mW in range 0 at tt, 1.8 V and 27 C (row power; 0.204 mW at
ss_cold and 0.257 mW at ff_hot), averaged over the vdd current from the trigger to valid of one
conversion at 1.5 periods, kit cells and switch buffers included. In range 1 it takes 0.232 mW at
tt (``signoff sim signoff/tac.toml tac --corner tt --at range_select=1`` on commit 3542f4e).

The discharge bias of commit 40b242f adds the 40 uA of its ndis follower. On that commit the tac
bench reads 0.303 mW at tt, 0.269 mW at ss_cold and 0.336 mW at ff_hot (``signoff sim
signoff/tac.toml tac``), which the tables above do not include yet.

Timing noise
~~~~~~~~~~~~

The input-referred timing noise of a full-scale range-0 conversion is an estimate from .noise. Each
source is taken at its own operating point and integrated over its window: the charge current over
2T, the discharge current over the 1.6 us ramp and referred to the charge current, and the
comparator's input noise over the ramp slope and the stretch. Every spectrum is integrated from
1 kHz, so the white noise of each window counts in full, and current noise slower than that is
counted as a drift of the gain. The sources are taken as independent. The figures come from
``signoff sim signoff/tac.toml noise --corner tt,ss_cold,ff_hot`` on commit 21db36f, with the
drawn core, comparator and bias extracted.

.. list-table::
   :header-rows: 1

   * - Part, ps rms
     - tt
     - ss_cold
     - ff_hot
   * - Total
     - 11.23
     - 10.85
     - 12.64
   * - Charge current over 2T
     - 6.27
     - 6.08
     - 6.37
   * - Discharge current over the ramp
     - 7.61
     - 7.60
     - 7.76
   * - Comparator
     - 5.20
     - 4.64
     - 7.54
   * - Reset kT/C
     - 1.31
     - 1.20
     - 1.46

Curves
~~~~~~

.. figure:: plots/transfer.png

   Codes of the four full conversions of each range at the three corners, against the ideal
   t/LSB - 64 (conv bench).

.. figure:: plots/inl.png

   INL of the held voltage over the 16 phases of range 0, gain and offset fitted (inl bench,
   extracted core).

.. figure:: plots/model.png

   Model code less transistor code at the eight intervals, three corners (model bench).

.. figure:: plots/tac_core_layout.png

   The drawn core, 122.9 by 118.1 um: the charge array at the top, the device rows of the source,
   steering pair and discharge switches below it, and the discharge array and the 2x2 MIM
   capacitor at the bottom, each in its own guard ring.

.. figure:: plots/tac_comp_layout.png

   The drawn comparator, 26.4 by 23.0 um: the input pair in a common centroid with the tail, bias
   and second-stage PMOS in an n-tap ring at the top, and the mirror loads, nbias copy, second-stage
   NMOS and the output inverter's NMOS in a p-tap ring below.

.. figure:: plots/tac_bias_layout.png

   The drawn bias generator, 95.9 by 149.6 um: the pbias array with the discharge reference stack
   at the top, then the pbias capacitors, the vxref resistor, the input mirror, the follower and
   loop row, and the four reference stacks with their cascodes at the bottom.

The curves are drawn by ``python3 -m tac.plots`` from the run folders of that run, and the layouts
by ``layout/tac_core.py --png``, ``layout/tac_comp.py --png`` and ``layout/tac_bias.py --png``. The transfer curve shows the untrimmed offset of about 13 to 15
codes over t/LSB - 64, the same at every corner within 3 codes.

Not characterised
-----------------

Only 8 uA on ibias, the three corners above and, for one row, ss_cold at 70 C were simulated. The
crossed corners (slow and cold at the low supply against fast and hot, and the passives against the
transistors) have not been run. Supply noise and substrate coupling from the SPAD matrix are not
covered by any bench. The window bench steps a trigger across a clock edge in 10 ps steps, and no
bench resolves the window's behaviour between those steps. The noise figure is an estimate from
.noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.
