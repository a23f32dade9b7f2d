Run time of the long benches
============================

The trim and chip benches simulate the whole macro with the 27 GHz LO running
through the 56 ns search, the tester's hand-over and, in chip, a conversion in
mission mode. Each run is one transient, because d_cosim refuses a second one
in the same ngspice session. CI runs trim 15 times (five mismatch samples at
three corners) and chip three times, so these 18 runs set most of CI's cost.
The budget is 360 CPU-s a long run and 180 CPU-minutes for the whole
``bash .ci/run``, so that CI fits a 2-core machine in two hours.

Where the time goes
-------------------

The chip deck at tt was profiled with ``rusage`` at 25 points of one transient
(``stop when time > T`` and ``resume``), with the trapezoidal method, reltol
1e-3 and a 3 ps maximum step, on the first-cut circuit.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Time points, accepted and rejected
     - 35,318 and 15,094
   * - Newton iterations
     - 226,428 (4.5 a time point)
   * - Share of the analysis time in device evaluation
     - 80%
   * - Share in matrix factoring and solving
     - 13%
   * - Accepted and rejected points a nanosecond
     - 480 to 493 and 194 to 215, in every window from 0 ns to 73 ns

The cost is spread evenly over the LO. Windows without a clock edge (0 ns to
5 ns) cost the same as windows with four edges, so the clock, latch, level
shifter and DAC switching add nothing that can be measured. The accepted steps
had a median of 1.97 ps, only 0.8% of them reached the 3 ps limit, and the
same nine steps repeated every half LO period. That is why a 4 ps limit gained
nothing in earlier runs.

The steps near 2 ps come from ngspice itself. In any deck with an XSPICE
instance, ngspice lowers the truncation tolerance trtol from 7 to 1 and says
so in the log ("Reducing trtol to 1 for xspice 'A' devices"). A ``.option
trtol`` is overridden as well. The control variable ``xtrtol`` sets the value
that is used instead. The table gives the first 3 ns of the chip deck at tt
under each condition.

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted
     - Rejected
     - Newton iterations
   * - Every XSPICE instance, 3 ps
     - 1,470
     - 636
     - 9,671
   * - No XSPICE instance, 3 ps
     - 1,015
     - 0
     - 5,184
   * - One adc_bridge alone, 3 ps
     - 1,468
     - 638
     - 9,521
   * - ``.option trtol=20``, 3 ps
     - 1,470
     - 636
     - 9,671
   * - ``set xtrtol=7``, 3 ps
     - 1,018
     - 0
     - 5,198
   * - ``set xtrtol=7``, 4 ps
     - 766
     - 0
     - 4,156

Device evaluation is dominated by the OSDI models. With the eight level_up
cells (80 of the 165 MOS) replaced by behavioural sources, the same 3 ns took
12.7 s instead of 19.2 s, about 12 us for each PSP evaluation.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Deck
     - Method and reltol
     - Maximum step
     - Transient
     - Compared with gear, reltol 1e-4, 1 ps
   * - chip
     - trap, 1e-3, ``set xtrtol=7``
     - 3 ps
     - 69.5 ns (was 73 ns)
     - ``make solver-check``
   * - trim
     - trap, 1e-3, ``set xtrtol=7``
     - 3 ps
     - 66.5 ns (was 68 ns)
     - ``make solver-check``
   * - conversion
     - trap, 1e-3
     - 3 ps
     - 5 ns
     - ``make solver-check``
   * - flatness
     - trap, 1e-3
     - 3 ps
     - 5 ns
     - droop 0.02 dB high at tt
   * - leak
     - trap, 1e-3
     - 2 ps
     - 5 ns
     - LO level 0.11 dB to 0.13 dB low at tt, samples 1 and 2

The dac, vce, comparator and bias_loop decks keep gear with reltol 1e-4.

The search itself is fixed at 14 cycles of 4 ns. The tester stops the
clock at 63.2 ns, just after its last fall, writes trim_code from 63.5 ns and
releases trim_en at 64.6 ns. The code written equals the code the search
holds, so the hand-over leaves the DAC where it was, and the offset after the
search is read from 65.5 ns to 66.5 ns (27 LO periods). In chip, the RF starts
at 66.5 ns and the gain is read over two IF periods from 67.5 ns to 69.5 ns.
The logic edges stay at 50 ps, since the profile shows no cost at the edges.

The long decks print a ``progress:`` line before each stage of the
transient (settling, pass A, pass B, hand-over). A stage is resumed only when
the one before reached its end, because ``resume`` after a failed transient
starts a new one from the operating point.

Trapezoidal ringing was looked for in the first 15 ns of the chip deck at tt,
on the clock, the level shifter outputs and internal nodes, the latch nodes,
the decision, the DAC cascode nodes, the mixer loads and the IF pins. No node
showed four or more successive point-to-point reversals above 1 mV, and the
IF pins stayed within 0.53 mV of gear at 1 ps at every point. That check ran
with the lean level_up described at the end, before the cell was put back.

Checking the settings
---------------------

``make solver-check`` runs conversion, trim and chip at tt with the committed
decks, and again from copies with gear, reltol 1e-4 and a 1 ps step (the copies
also drop ``set xtrtol``), then prints every figure's difference. It fails
when a gain differs by more than 0.1 dB, an offset by more than 0.1 mV, or the
found code, search_done or search_sat differ. The trim runs are nominal, with
no mismatch sample. The check takes about 30 minutes on two cores, most of it
in the gear chip run. ``--compare-only`` reads the runs of an earlier check.

CPU time
--------

The figures are ngspice's user CPU time from ``/usr/bin/time`` on this 8-core
machine, for the committed decks on the circuit of 20 December 2026 (PTAT
bias, extracted core). Other workers shared the machine, and the same trim run,
with the same figures to the last digit, took 255 s to 313 s over the
afternoon, so read every figure as plus or minus 15%. KLU and the default
sparse solver took 311 s and 313 s for the same trim run side by side, so the
runs made with KLU stand for the committed decks too.

.. list-table::
   :header-rows: 1

   * - Run
     - Alone
     - Two at once
     - Before
   * - chip, tt
     - 271 s
     - 323 s
     - 1,566 s (gear, reltol 1e-4, 1 ps, 73 ns)
   * - trim, tt
     - 300 s
     - 296 s
     - 1,400 s to 1,700 s (CI, eight runs at once)
   * - chip, slow
     - 309 s
     -
     -
   * - chip, fast
     - 348 s (KLU)
     -
     -
   * - trim, slow and fast, two samples each
     -
     - 348 s a run, 1,394 s for four (KLU)
     -

At tt the chip run now takes 23,453 time points with none rejected and
116,493 Newton iterations (5.0 a point), against 50,412 points and 226,428
iterations with trtol at 1.

The table counts CI's ``signoff run signoff/ember_mixer.toml`` bench by bench,
each at every corner and temperature end its rows ask for. Short benches were
timed once at tt and counted at that cost at every corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-s a run
     - CPU-s
   * - trim
     - 15 (5 at tt, 10 at slow and fast)
     - 300 and 348
     - 4,980
   * - chip
     - 3
     - 271, 309 and 348
     - 928
   * - leak
     - 15
     - 35
     - 525
   * - vce
     - 6
     - 80
     - 480
   * - dac
     - 6
     - 58
     - 348
   * - flatness
     - 6
     - 20
     - 120
   * - comparator
     - 6
     - 12
     - 74
   * - conversion
     - 3
     - 23
     - 69
   * - bias_loop
     - 6
     - 7
     - 40
   * - lo_peak
     - 6
     - 4
     - 24
   * - noise
     - 1
     - 4
     - 4
   * - Total
     - 73
     -
     - 7,592 (127 CPU-minutes)

The core bench of signoff/ember_core.toml took 9 s at tt. DRC, LVS and
extraction of the core, ``make layout``, pytest and the package install were
not timed. Every long run measured here is under 360 CPU-s, but the slow and
fast ones by less than the scatter, and a run can exceed it on a slower or
busier machine. The total leaves about 53 CPU-minutes of the 180 for those
items and for the model, flow and fault benches still to come.

Short benches made cheaper
--------------------------

Two short benches were cut to make room for the model, flow and fault
benches, each checked at one corner on 2026-12-20 against its old settings:

.. list-table::
   :header-rows: 1

   * - Bench
     - Old and new settings
     - CPU a run
     - Figures
   * - dac
     - gear with reltol 1e-4 and a 20 ps step; gear with reltol 1e-3 and a
       50 ps step
     - 92 s and 31 s (fast, -20 °C)
     - range, largest and smallest step within 0.0002 mV, at fast and slow
   * - vce
     - gear with reltol 1e-4 and a 1 ps step; trap with reltol 1e-3 and a
       2 ps step
     - 125 s and 84 s (slow, -20 °C)
     - largest VCE 1.6 mV lower (1.3827 V against 1.3843 V), with 0.117 V
       left to the limit

The dac bench reads each code after 1.2 ns of settling, so its figures do not
depend on the step. The dac_bits_swapped fault reruns the dac bench at every
corner and both temperature ends, six runs, which the cheaper deck also
serves.

What was tried and not kept
---------------------------

A 4 ps step held the trim offsets within 0.03 mV and the chip gain within
0.04 dB of gear at tt, and saved 11% to 23%. The trim run at fast then stopped
at 0.11 ns with 'timestep too small' in the iref diode, which 3 ps did not, so
both long decks stay at 3 ps. At 5 ps the trim offsets moved by 0.05 mV.

A level_up without its input inverter (8 MOS in place of 10, 16 fewer OSDI
devices in all) met every comparator row at slow and fast at both temperature
ends, with a worst decision delay of 1.15 ns against 1.20 ns. Its XMclr took
its source from the logic input, so the logic had to sink the pull-down
current. The whole circuit's operating point then failed at tt with the logic
bridges driving the inputs directly, converged with 50 ohm in series, and
failed again at fast. The cell was put back.
