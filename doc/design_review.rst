Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked through by hand,
fixed in the plan, and is now covered by a bench or a make target. A second
review of the plan added case S1. Figures quoted here name the run that made
them and say whether they come from the schematic or from the extracted
core.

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
     - A Widlar branch of iref (VBE difference over rppd) biased the IF
       stage and the followers in the first cut. It did not hold at the
       process crossings and was replaced by the PTAT loop of X1 and the DAC
       reference of X2. The range is measured from the zero-current point.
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
     - Saved nodes only in every transient deck, and a vce bench that is
       short and has no search. The first cut's KLU and 1 ps step were
       replaced under X3.
     - CPU time of the long runs and of the whole CI in the README (X3).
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
     - The model takes the quad's and the IF chain's large-signal transfer
       from block benches at the corner (doc/model.md).
     - Row p1db (stretch) from the model bench: -23.0 dBm at tt, the
       followers clipping first, printed as unmet and listed in
       signoff/pending. ``make compression`` on 2026-12-20 swept the RF from
       -35 dBm to -5 dBm on transistors at tt: the model stayed 0.12 dB to
       0.26 dB under them, and both put the 1 dB point near -23 dBm.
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
     - Not fixed. A band narrow enough for the noise (under 0.392 mV rms)
       cannot settle a trial step to 1% in the 2 ns before the latch, and a
       repeated last decision would add two cycles to every long run. Three
       attempts are recorded in doc/attempts/decision_noise.md.
     - Model bench at tt (decision noise 0.525 mV rms from the noise bench and
       the comparator's band and own noise, run build/lead/model_tt of
       2026-12-20, extracted core) and ``make trim-noise``: 0.064% of parts
       over 4 mV against 0.01%. Unmet, listed in signoff/pending.

Review of the first-cut circuit
-------------------------------

The first-cut circuit was read as a design review would (netlists, the
chip bench's waveform, run results), short benches were run at eight process
crossings, and ``make chip`` was timed on a fresh clone. Every failing case
in this table is from the schematic of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - X1
     - Conversion gain 10.2 dB with tt MOS, resistors and capacitors bcs,
       HBT wcs, 2.375 V, 85 °C (limit 12 dB). The mixer stage fell from 2.20
       to 1.56, the IF stage from 2.01 to 1.82.
     - high
     - A PTAT loop in bias (V_T ln 8 over rppd, with a start-up device)
       feeds the mixer tail, the IF stage tail and the follower sinks, so
       the quad's Gm R_L and the IF stage's re track rppd and temperature.
       The IF stage transistors are Nx = 2 at half the current density,
       which took most of the HBT corner out of its gain, and its emitter
       resistors have the loads' length. The mixer tail rose from 4 mA to
       5 mA. The RF base level and the LO pair's base level are PTAT drops,
       so the quad and the tail keep their headroom at 85 °C.
     - ``make crossings`` (conversion, lo_peak, vce) and rows bias_startup
       and bias_loop_overshoot. At all 96 crossings the gain is 13.15 dB to 17.6 dB (worst ss, resistors and capacitors bcs, HBT wcs, 2.375 V, 85 °C) and the tail keeps at least 0.42 V at the LO peak (doc/crossings.md, extracted core). Without its start-up device the loop stayed off after a supply ramp at slow (99.9% error), with it the error is under 0.001% at tt, slow and fast. Met.
   * - X2
     - Trim range 52.5 mV with resistors and capacitors bcs, HBT wcs at
       85 °C; largest step 2.67 mV with resistors and capacitors wcs, HBT
       bcs, 2.625 V, -20 °C. The step spread was 1.55 against the 1.31 that
       6 bits allow.
     - high
     - The DAC reference is a PTAT current and a VBE current, both over
       rppd, mixed 28:72 so that it follows 1/rppd and is flat with
       temperature, and the IF gain after the DAC is a resistor ratio.
     - ``make crossings`` (dac). At all 96 crossings the range is 62.6 mV to 74.3 mV (worst ss, resistors wcs, capacitors bcs, HBT wcs, 2.375 V, -20 °C), the largest step at most 2.42 mV (ff, bcs, 2.625 V, -20 °C), and the smallest step 1.87 mV (doc/crossings.md). Met, with 0.6 mV and 0.03 mV of margin to the budget. After the change of X7 the ten worst crossings were rerun: range 65.4 mV, largest step 2.42 mV.
   * - X3
     - One chip run cost 1,566 CPU-s at tt, CI 465 CPU-minutes.
     - high
     - The profile (doc/run_time.rst) showed the cost spread evenly over the
       LO, with steps near 2 ps because ngspice lowers the truncation
       tolerance to 1 in any deck with XSPICE instances. The long decks run
       the trapezoidal method at reltol 1e-3 with a 3 ps step and
       ``set xtrtol=7``, on a shorter timeline (69.5 ns for chip, 66.5 ns for
       trim).
     - ``make solver-check`` and the CPU table in the README. One chip run at tt took 322 CPU-s and one trim run at fast 319 CPU-s, each run alone on the final circuit (runs build/lead/chipnk and build/lead/trimnk of 2026-12-20). ``make solver-check`` on the final circuit passed on 2026-12-20: against gear, reltol 1e-4 and 1 ps, the conversion gain differed by -0.015 dB, the chip gain by -0.025 dB, the trim offsets by 0.011 mV and 0.013 mV, and the found code (32) was the same. The two clean-clone CI runs took 127 and 169 CPU-minutes, with a trim run averaging 362 s and 423 s (README). The clean-clone CI run of commit 930a3e8, with the model, flow and fault benches added and the dac and vce benches made cheaper, took 142 CPU-minutes, with a trim run averaging 341 s (largest 403 s) and a chip run 384 s. The whole CI is within its 180 CPU-minutes. The long-run target of about 6 CPU-minutes is not met by every run and stays listed in signoff/pending as long_run_cpu.
   * - X4
     - The noise bench added 3.01 dB for the image on top of pi^2/4 and
       printed 11.3 dB.
     - low
     - The SSB estimate is the static noise factor times pi^2/4 alone,
       because with the LO pair held switched the white output noise already
       holds the source noise folded from every band.
     - noise bench (row noise_figure, stretch). 7.89 dB at tt on the extracted core (signoff sim of the noise bench, run build/lead/ex1 of 2026-12-20). Met.
   * - X5
     - The locked slow corner runs at 2.375 V, so the high supply's VCE was
       not judged. ss with wcs at 2.625 V and -20 °C gave 1.395 V.
     - medium
     - The crossings run both supplies against a 1.45 V budget.
     - ``make crossings`` (vce). 1.409 V worst at all 96 crossings (ff, resistors wcs, capacitors bcs, HBT wcs, 2.625 V, -20 °C). Met.
   * - X6
     - Interdigitated LO pair pieces would not match the schematic's
       Nx = 4 in LVS, HBT dummies stall the self-heating model at cold, and a
       fault patched into the drawn tail would not reach the extraction.
     - medium
     - layout/core.py places the LO pair's Nx = 4 devices mirrored side by
       side, the quad as a cross-quad of its sixteen instances, and draws no
       HBT dummies. Only rppd dummies flank the loads. The tail-current fault
       is planned in bias, which stays schematic.
     - ``signoff run signoff/ember_core.toml``: DRC clean, LVS match, the
       quad_uncrossed layout fault caught by lvs, SIGNOFF PASS in the clean-clone CI run of 2026-12-20. Every locked row of ember_mixer was met on the extracted core in the same run (README). Met.
   * - X7
     - The comparator's own offset (3.7 mV sigma, one device a side) clamps a
       pass at a rail inside the DAC's range. A part needing -58 mV at fast
       ended pass A at code 0 and was rejected, though code 2 trims it.
     - medium
     - trim_sat rises only when both passes end at the same rail. The
       preamplifier pair is eight separate instances a side under one
       cascode a side (without the cascodes the band fell to 0.2 GHz and the
       search no longer settled). The follower's Nx = 8, the long PMOS of the
       DAC reference and a 2.2% lower DAC current narrowed the step spread
       from 1.19 to 1.14, which raised the range at slow from 62.6 mV to
       65.4 mV.
     - Logic bench (capture-range, rail and trim_sat cases with the
       comparator's offset at plus and minus 3.9 mV, row logic_bench), trim
       bench, comparator_offset bench. The capture range is 59.0 mV at slow,
       85 °C (60.3 mV at -20 °C, at least 64 mV at tt and fast), 1 mV short
       of the plan after three recorded attempts
       (doc/attempts/capture_range.md). Listed in signoff/pending.


Findings of the model, flow and datasheet runs
----------------------------------------------

The model bench, the logic's flow and the datasheet's runs of 2026-12-20
turned up four more cases. They come from those runs, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Case
     - Severity
     - Fix
     - Test or run, and status
   * - F1
     - Only 0.32 V peak differential of LO reaches the LO pair at 27 GHz at
       tt, where the plan budgets at least 0.4 V. The switching factor is
       0.486 against 2/pi.
     - low
     - None. The gain holds 12 dB with 1.8 dB to spare at the worst crossing.
     - Model bench, mixing block, in the clean-clone CI run of commit
       930a3e8 (extracted core).
       Open, no row.
   * - F2
     - The trimmed offset drifts with temperature. With the 27 °C code held,
       the five samples moved by -11.1 mV to +20.4 mV between -20 °C and
       85 °C, 0.35 to 0.38 times their untrimmed offset, because the
       mismatch offset grows with absolute temperature while the DAC step is
       flat.
     - medium
     - None. The specification sets no limit on it, and a step that follows
       temperature would move trim_range and trim_lsb at the temperature
       ends. The datasheet reports it.
     - ``make drift`` (5 samples at tt, DC, LO at rest, commit 930a3e8,
       extracted core). Reported in doc/datasheet.md.
   * - F3
     - The routed trim logic drives dac 0.98 ns after the clock at the flow's
       slow library (0.33 ns of it the clock tree), where co-simulation uses
       0.3 ns. The cascoded preamplifier then settles a trial step to about
       4% at slow before the latch.
     - medium
     - None yet. A bound of 0.7 ns failed in the flow by 0.33 ns. The slow
       library (1.08 V, 125 °C) is slower than the macro's slow corner
       (1.14 V, -20 °C), so the real margin lies between the two figures.
     - Flow bench (row logic_slack) and ``model/trim_search.py --settling
       0.038``: 0.3% of parts over 4 mV without noise. Listed in
       signoff/pending as dac_settling.
   * - F4
     - The flow could not time the comparator's decision at the 1.8 ns that
       the comparator_delay row allowed: the path from cmp missed by 0.2 ns
       at the slow library.
     - medium
     - The search logic prepares both next codes and lets cmp drive only a
       final select, and the row was tightened to 1.5 ns, which the
       comparator meets with 0.3 ns to spare. The tester raises trim_en
       1.1 ns before the first edge, for the registers' recovery time.
     - Rows comparator_delay and logic_slack. Met.

Review of the signed-off design
-------------------------------

The signed-off design of commit deae669 was read again for what a product
needs beyond the rows: a linear chain, a smaller untrimmed offset, an honest
noise estimate, stated ports and wires within the kit's current density.
Rows Y1 to Y10 are those findings. The figures in the last column come from
runs on 2026-12-21 on the extracted core, circuit of commit 85b034c or later
(held-load decks of commit bc41077), unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - Y1
     - p1db -23.0 dBm at tt against the stretch row's -15 dBm. The followers
       clipped at 0.233 V peak differential, the IF stage at 0.386 V, and
       the quad (5 ohm a device) compressed near 0.05 V at its bases.
     - high
     - Chain budget by stage (doc/model.md): quad degenerated to 20 ohm a
       device over eight instances, IF stage of four instances a side with a
       3.2 mA tail and a 0.32 V load drop, followers with a cross-coupled
       pull-down that steers 6 mA. Typical gain 15.0 dB.
     - Model bench (row p1db): -14.71 dBm at tt (run build/runs/me/model_g),
       -15.86 dBm at slow and -13.54 dBm at fast (reported). ``make
       compression``: transistors within 0.22 dB of the model from -35 dBm
       to -5 dBm (doc/model.md). Met at tt.
   * - Y2
     - The switching factor was 0.486 where a static tanh pair at the LO
       reaching the pair gives 0.630, a dynamic loss at 27 GHz.
     - medium
     - lo_drive bench and project row. More LO drive does not recover it:
       1.5 times the LO follower current raised the LO at the pair from
       0.35 V to 0.39 V and the switching factor by 0.9% (schematic). The
       budget holds the measured 0.462.
     - Row lo_drive: gain change from 0 dBm at most 0.059 dB (slow) against
       1 dB. Switching factor 0.452 to 0.476 from -6 dBm to +6 dBm (run
       build/runs/me/lod_g). Met.
   * - Y3
     - Untrimmed sigma 19.9 mV, so the smallest trim range was 3.3 sigma.
     - high
     - Eight quad instances a device, four IF instances a side, four
       follower instances a side, mixer loads of 29 um2 and IF loads of
       11 um2 for their own mismatch, and an IF gain of 2.4 instead of 2.6
       (doc/attempts/untrimmed_offset.md).
     - ``make mismatch``: 13.8 mV sigma (run build/mismatch); the smallest
       trim range, 64.7 mV at slow, 85 °C, is 4.7 sigma. Met.
   * - Y4
     - The SSB noise estimate assumed 2/pi switching and the 1 GHz divider.
     - medium
     - The noise bench measures the divider, the RF factor and the switching
       factor and scales the device part of the static noise factor by them
       (derivation in doc/model.md).
     - Stretch row noise_figure: 11.57 dB at tt (run build/runs/me/noise_g),
       against 14 dB. Met.
   * - Y5
     - The ports' impedances were not stated.
     - medium
     - ``make ports`` reads the RF port from a transient with the LO running
       and the LO port from .ac and a transient.
     - RF 12.7 - j130.6 ohm at 28 GHz at tt, return loss 0.81 dB; LO
       96.0 - j12.2 ohm at 27 GHz with the LO running, 23.7 dB (run
       build/ports). In the datasheet's pin table. Reported.
   * - Y6
     - The mixer tail's 5 mA ran through 1 um of Metal2 and 4 and 6 Via1
       cuts, against 2 mA/um and 0.4 mA a cut.
     - high
     - layout/core.py sizes every path and cut group from a current table
       at fast, 85 °C, read against the kit's LEF.
     - tests/test_layout_current.py (pytest, in CI). Met. ember_core stays
       DRC and LVS clean (signoff/ember_core.toml).
   * - Y7
     - A conventional core of the same devices gave 0.81 dB more gain at
       28 GHz on the schematic.
     - medium
     - ``make conventional`` compares the two with the drawn core's
       capacitance at the conventional core's common-emitter node.
     - Result in the datasheet, whichever way it fell (run
       build/conventional). Reported.
   * - Y8
     - The conversion deck stopped with 'timestep too small' at +6 dBm of
       LO at 85 °C with the committed trap settings.
     - low
     - The lo_drive bench runs +6 dBm alone with a 2 ps step, where the LO
       buffer's limiting pair saturates at its input peak. The 0 dBm gain
       keeps the committed settings.
     - Row lo_drive at tt, slow and fast. Met. The held operating points of
       the switching measurement converged only for some hold resistances
       until the hold was raised by a DC sweep or a start-up ramp
       (doc/failures.rst).
   * - Y9
     - A 2.7 mA IF tail would take the IF level to about 1.17 V at slow,
       -20 °C and the comparator tail under its 0.25 V row.
     - high
     - PMOS bleed cannot keep the drop at 0.2 V and still let a side swing
       up by 0.28 V (doc/failures.rst), so the IF stage has none. Its drop
       is 0.32 V at tt, the largest the IF level allows.
     - Project row if_level: 1.218 V at slow, 85 °C against 1.2 V; the
       comparator bench holds its rows at a 1.2 V common mode. The ten
       crossings of ``make crossings`` hold it too. Met.
   * - Y10
     - An AC-coupled pull-down gives the followers 0.85 to 0.98 at the IF
       and 0.75 at DC, so a trial step reaches the comparator larger than
       it settles.
     - high
     - The pull-down is a DC-coupled cross-coupled pair: the followers'
       gain is 0.93 at DC and at the IF. Because it is a positive-feedback
       loop, the unloaded IF port must stay passive.
     - Project rows if_port_passive (smallest real part of the unloaded
       port, 1.21 ohm at slow, 85 °C, from 10 MHz to 100 GHz) and
       if_port_kick (0.046% left 1 ns after a kick). Met.


Results of the make targets
---------------------------

The runs in this section are of 2026-12-20, on the chain before its re-budget.
The re-budgeted chain's results are in rows Y1 to Y10 above.

``make mismatch`` ran 200 samples of the offset_dc bench at tt with the LO at
rest and code 32, on the extracted core with the other blocks as schematics.
On 2026-12-20, after the bias change of X1 (run build/mismatch), the signed
offset ranged from -50.1 mV to +55.2 mV with a sigma of 19.1 mV, against
16.5 mV for the first cut, because the offset at the IF grows with the gain
after the quad and the typical gain rose from 14.5 dB to 16.2 dB. After the
followers went to Nx = 8 for X7, the same target at commit 930a3e8 gave
19.9 mV (-53.0 mV to +56.5 mV). The smallest trim range, 65.4 mV at slow, is
3.3 sigma, where the plan had 4.6 sigma, so about 0.1% of parts need more
range than the DAC has. The smallest capture range, 59.0 mV at slow and
85 °C, is 3.0 sigma. This is recorded here as a yield risk, with no row of the
specification on it.

The trim bench ran once with 5 fixed-seed mismatch samples at the crossing
with the largest step (ff, resistors, capacitors and HBTs bcs, 2.625 V,
-20 °C, largest step 2.42 mV), on 2026-12-20 (run build/lead/trim_cross,
extracted core). Every search finished without trim_sat, with codes from 14
to 41. The offset before the search was 3.5 mV to 40.6 mV and after the
hand-over 0.31 mV to 2.02 mV, within the 4 mV limit.

``make trim-noise`` runs model/trim_search.py, a model of the two-pass search
with a Gaussian error on each decision and, optionally, a first-order
settling error, over 2,000,000 parts with offsets spread over the capture
range. With the cascoded comparator the model bench puts the decision noise
at 0.525 mV rms at tt (the IF's 14.3 nV/√Hz over the comparator's 0.97 GHz
noise bandwidth, and 0.28 mV of the comparator's own; run build/lead/model_tt
of 2026-12-20, extracted core). With the other residual terms (LO ripple,
swap residual, DAC settling, 1.02 mV in all) at their worst and a 2.45 mV
step, 0.064% of parts end over 4 mV and the largest residual is 3.75 mV.
Because the two passes are averaged, a wrong decision moves the result by
at most half a step, so the 4% of the second review is not reached, but
case S1's 0.01% is not met (doc/attempts/decision_noise.md).
