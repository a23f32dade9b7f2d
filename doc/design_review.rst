Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked through by hand,
fixed in the plan, and is now covered by a bench or a make target. A second
review of the plan added case S1. Figures quoted here name the run that made
them; all come from schematic simulations, since the core is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The IF stage and follower emitter resistance made the trim step fall
       with temperature and the HBT corner (1.71 mV at fast, 85 °C; 2.53 mV
       at slow, -20 °C).
     - high
     - A Widlar branch of iref (VBE difference over rppd) biases the IF
       stage and the followers, so their re tracks rppd and the IF gain is a
       resistor ratio. The DAC unit was scaled to the measured gain (5.9 uA
       for a 2.2 mV step). The range is measured from the zero-current point.
     - dac bench at every corner at -20 °C and 85 °C (rows trim_range,
       trim_lsb, trim_monotonic).
   * - R2
     - Grounded npn13G2 sinks under nodes that move with vcc or VBE saw
       1.5 V to 1.85 V (IF followers, LO buffer, IF stage tail).
     - high
     - Every such sink is an sg13_hv NMOS, including the two 100 uA sinks that
       set the RF and LO-input levels. npn13G2 tails carry at least 0.15 V of
       degeneration. The LO input is biased at vcc - 0.4 V so the off limiter
       device stays under 1.5 V at the input peak.
     - vce bench at every corner at -20 °C and 85 °C, which lists every
       npn13G2's largest VCE in its post.log (row vce_max).
   * - R3
     - The comparator preamplifier saw 1.74 V to 1.87 V VCE with its
       collectors near vcc, its tail had 0.1 V to 0.2 V at slow, -20 °C, and a
       latch clocked at 1.2 V never turned its PMOS precharge off.
     - high
     - Collectors hang from a common rppd drop of 0.65 V, the tail is a wide
       sg13_hv NMOS, the IF common mode is 1.30 V at slow, -20 °C, and the
       clock and swap reach the comparator through level_up (eight level_up
       cells in all).
     - comparator block bench at every corner at -20 °C and 85 °C (rows
       comparator_decisions, comparator_vce, comparator_gain, comparator_tail,
       comparator_delay); vce bench.
   * - R4
     - With one instance a device, the untrimmed offset was 23 mV to 30 mV
       sigma against a 60 mV trim range.
     - medium
     - Each quad transistor is four Nx = 1 instances and each IF stage
       transistor two.
     - ``make mismatch``: 200 fixed-seed samples of the offset_dc bench at
       tt. Result below. Row offset_before_trim reports the offset in the trim
       bench.
   * - R5
     - The long whole-circuit runs could push CI to 35 to 45 minutes.
     - high
     - KLU, a 1 ps maximum step and saved nodes only in every transient deck.
       The vce bench is short and has no search.
     - CPU time of the chip run at typical and the wall time of the whole
       sign-off run, in the README. The 5-minute target per long run is not
       met (see README).
   * - R6
     - At slow the tail followed the LO peak up and kept only 20 mV; at fast
       an iref-derived LO level left the LO pair 0.34 V at the LO peak.
     - medium
     - The LO pair's base level is a VBE plus an rppd drop taken from ground,
       and the LO is AC coupled onto it.
     - lo_peak bench, DC points with the LO pair held at a 0.5 V differential
       peak, at every corner at -20 °C and 85 °C (rows lo_peak_tail,
       lo_peak_pair, lo_peak_quad).
   * - R7
     - No bench ran the tester's hand-over.
     - medium
     - The trim and chip benches run the search, stop clk low, write
       trim_code to code[5:0] through a tester model and release trim_en, then
       measure in mission mode. The chip bench writes no data when the search
       has not finished, so its gain has no value then.
     - trim bench (rows trim_offset, offset_before_trim), chip bench (rows
       function_tt, function).
   * - R8
     - With 2.5 mA followers the chain compresses near -20 dBm, not
       -16 dBm.
     - low
     - The model will take the IF stage and follower large-signal transfer
       from a block bench.
     - Not built yet: the model is on the pending list, and the stretch row
       p1db is pending with it.
   * - R9
     - Three poles at 11 GHz give 1.6 dB of droop at 4 GHz.
     - medium
     - Two dominant poles at or above 13 GHz, the output pole above 40 GHz.
     - flatness bench at every corner at -20 °C and 85 °C (row if_flatness).
   * - R10
     - The sampled LO ripple at the feedthrough limit is 0.52 mV, not 0.2 mV.
     - low
     - Residual budget restated as 3.5 mV against 4 mV.
     - trim bench.
   * - S1
     - The residual budget left out noise, which transient runs cannot show.
       Output noise near 0.7 mV rms in the comparator's bandwidth could make
       both passes reject the right code.
     - medium
     - Not fixed in the logic. The .noise estimate and a noise model of the
       search were added to the budget (below). A majority vote over three
       clocks would cut the search's exposure but make the search 38 cycles
       long, 2.7 times the CPU time of every long bench.
     - noise bench (out_noise_nv), comparator bench (noise_uv) and
       ``make trim-noise``. Still open, and listed in signoff/pending.

Results of the make targets
---------------------------

``make mismatch`` ran 200 samples of the offset_dc bench at tt with the LO at
rest and code 32 (schematic). The signed offset ranged from -32.2 mV to
+53.3 mV with a sigma of 16.5 mV, larger than the 13 mV of the plan. The trim
range of about 69 mV a side is 4.2 sigma.

``make trim-noise`` runs model/trim_search.py, a model of the two-pass search
with a Gaussian error on each decision, over 200,000 offsets a case. The noise
at the comparator is taken as 0.58 mV rms: the noise bench gives 11.6 nV/√Hz
differential at the IF pins at tt in the second clean-clone CI run of 2026-12-20, schematic (0.46 mV rms in the preamplifier's 1.57 GHz
noise bandwidth), and the comparator bench gives 0.28 mV to 0.37 mV of its own.
With the other residual terms (LO ripple, swap residual, DAC settling, 1.02 mV
in all) added at their worst, 0.006% of parts exceed 4 mV at a 1.95 mV step,
0.03% at 2.21 mV and 0.11% at 2.45 mV. The largest residual from the search
alone is 3.52 mV. Because the two passes are averaged, a wrong decision moves
the result by at most half a step, so the 4% of the second review is not
reached, but the budget no longer holds with margin at the largest step.
