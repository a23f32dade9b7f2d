# ember-mixer model

model/ember_model.py describes the mixer as a chain of blocks, each with a parameter taken from its own block bench at the corner being judged. The RF source drives the pins through a divider, the quad turns the pin voltage into a differential collector current, the LO pair switches that current with a finite transition, and the mixer loads, the IF stage and the followers turn the IF product into the output voltage across 100 ohm and 150 fF a pin. None of the parameters is adjusted to the transistor gain. The model bench (benches/model_bench.py) runs the block benches, builds the model, prints its figures and then runs its own transistor conversion to compare.

## Gain

The available-power gain at an IF frequency f is

    G = 4 (R_s / R_out) (D g_m k_rf c_sw R_L A_IF A_fol |H(f)|)^2

with R_s and R_out both 100 ohm. At higher levels g_m, A_IF and A_fol are each multiplied by their describing-function compression at their own input amplitude. H(f) holds three real poles. The table gives each parameter with its block bench and its value at tt (run build/runs/me/model_g of 2026-12-21, circuit of commit d9f698d with the decks of commit bc41077, extracted core).

| Parameter | Meaning | Block bench | tt |
|---|---|---|---|
| D | RF pin voltage over the source EMF at 28 GHz, LO running | mixing.sp | 0.726 |
| g_m | quad transconductance at DC, differential current over pin voltage, LO pair held | quad.sp | 28.0 mS |
| k_rf | quad transconductance at 28 GHz while switching, over g_m | mixing.sp | 1.056 |
| c_sw | IF product over the switched current (2/pi for a square wave) | mixing.sp | 0.462 |
| R_L | mixer load a side, mid-band | if_chain.sp | 125.2 ohm |
| A_IF | IF stage, mid-band | if_chain.sp | 2.424 |
| A_fol | followers into the IF load, mid-band | if_chain.sp | 0.934 |
| poles | mixer loads, IF stage, followers | if_chain.sp | 8.6 GHz, 21.0 GHz, none below 100 GHz |

The divider is taken with the LO running because the RF pins load the source far more while the quad switches. The noise bench's .ac run of the same circuit with the LO pair held gives 0.965, which would put the gain 2.5 dB high. The switching factor is 0.462 rather than 2/pi because only about 0.31 V peak differential of LO reaches the LO pair at 27 GHz and the pair does not follow it fully (the lo_drive bench below). The mixing bench applies an 8 mV DC step across the RF pins alongside the RF tone, so the 27 GHz component of the quad's current measures c_sw and the 1 GHz component measures the conversion transconductance g_m k_rf c_sw.

The mixer loads are held at their own level by voltage sources in quad.sp and mixing.sp, so the sources carry the quad's collector currents. if_chain.sp drives a differential current into the unheld loads instead, sweeps it at DC for the static transfer and runs .ac from 10 MHz to 40 GHz. Every block bench contains the whole ember_analog circuit, at code 32 except in the DAC bench, so each block sits at its own operating point behind its real source and into its real load.

Note that the static transfers differ from the mid-band gains by a few percent. The .ac response moves below 100 MHz, where the HBTs' self-heating (a thermal time constant near 5 ns) still follows the signal, and a 1 GHz IF does not see it. The model therefore takes only the shape of each DC transfer and takes the gain from the mid-band fit. The poles are fitted from 0.2 GHz to 8 GHz, twice the top of the IF band, where each stage fits a single pole within 0.14 dB. The followers' cross-coupled pull-down flattens their response and peaks it by about 0.1 dB near 10 GHz, so their fitted pole lies far above the band and the model treats them as flat. Above 8 GHz the poles are an extrapolation.

## Switching against LO drive

The lo_drive bench (benches/lo_drive.sp, measured by benches/lo_drive.py) runs the conversion of the conversion bench at LO -6 dBm, 0 dBm and +6 dBm, and measures the switching factor at each level as the mixing block deck does: an 8 mV DC step across the RF pins, the mixer loads held at their own level, and the 27 GHz component of the quad's current over twice the step current that the held quad carries. The project row lo_drive (at most 1 dB) reads gain_change_db, the larger magnitude of the gain's change from 0 dBm to either end. The conversion transients run to 2.5 ns and are measured from 1.4 ns to 2.4 ns, and the held transients run to 1.25 ns and are measured from 0.2 ns to 1.2 ns. Windows placed later in 3 ns and 1.5 ns runs at tt and fast (on an earlier state of the re-size) moved the gains by at most 0.004 dB and the switching factor by 0.2%, and the 0 dBm gain at tt came within 0.002 dB of the conversion bench's.

Each cell gives the figures at -6 dBm, 0 dBm and +6 dBm of LO, from the extracted core (run build/runs/me/lod_g of 2026-12-21, decks of commit bc41077). The LO at the pair is the peak differential voltage at 27 GHz between the LO pair's bases.

| Corner | LO at the pair (V) | c_sw | Gain (dB) | gain_change_db | CPU-s |
|---|---|---|---|---|---|
| tt, 27 °C | 0.310, 0.312, 0.302 | 0.460, 0.463, 0.469 | 14.95, 14.99, 15.03 | 0.049 | 60 |
| slow, -20 °C | 0.287, 0.284, 0.275 | 0.452, 0.456, 0.463 | 13.84, 13.90, 13.95 | 0.059 | 73 |
| fast, 85 °C | 0.317, 0.326, 0.318 | 0.468, 0.471, 0.476 | 15.98, 16.03, 16.05 | 0.051 | 70 |

You run the bench at one corner, or at another temperature, with

    signoff sim signoff/ember_mixer.toml lo_drive --corner fast --out build/runs/drive/fast
    signoff sim signoff/ember_mixer.toml lo_drive --corner slow --at temp=85 --out build/runs/drive/slow_85

The row lo_drive runs at the locked corners only. The held operating points and the held transients raise the loads' hold in a DC sweep or a 50 ps ramp (doc/failures.rst), because a held operating point solved from scratch converged only for some hold resistances.

The LO buffer limits, so the LO at the pair stays between 0.28 V and 0.33 V peak differential over the 12 dB, and the switching factor rises by only 2% to 3% from -6 dBm to +6 dBm. The switching loss is therefore not a shortage of LO drive, and more LO power does not recover it.

At +6 dBm the limiting pair of the LO buffer saturates at its input peak. At 85 °C the conversion deck's trapezoidal 3 ps step stopped there with 'timestep too small' (fast, 55 ps into the transient), so the bench runs that level alone with a 2 ps maximum step, which makes that level about 1.5 times as costly. At tt, 27 °C, where the 3 ps step also runs, the two steps gave +6 dBm gains 0.03 dB apart and switching factors of 0.455 (3 ps) and 0.463 (2 ps). These did not get past the stop at fast, 85 °C: a decided comparator latch in the operating point (.nodeset and .ic), a ramped LO start over 300 ps, a 0.3 ps first step, 100 Newton iterations a step, device bypass off and xmu = 0.45. reltol = 1e-4 ran as well, at about twice the cost. Gear was not needed.

## Compression and the chain budget

Compression comes from three static transfers, each swept in its block deck: the quad's current against the pin voltage, the IF stage's output against the mixer loads' voltage, and the followers' output against the IF stage's output. Every stage in the chain is DC coupled, so its 1 GHz gain has the shape of its static transfer, and the model takes the gain itself from the mid-band fit.

The chain is budgeted for -15 dBm at the source. At that level the source's EMF is 0.159 V peak differential and 0.72 of it reaches the pins. The budget divides the 1 dB of compression allowed at P1dB between three stages, each with its own lever:

| Stage | Design | Lever |
|---|---|---|
| quad | eight Nx = 1 instances a device, 160 ohm of emitter resistance each (20 ohm a device), 5 mA tail | the degeneration, about twice the pair's own 2V_T/I of 10 ohm |
| IF stage | four Nx = 1 instances a side with 222 ohm each, 200 ohm loads, 3.2 mA tail | the load drop (0.32 V at tt), which is also the largest upward swing a side can make |
| followers | Nx = 2 instances, a cross-coupled pair that steers 6 mA between the two outputs, 0.3 mA standing sinks | the steered current, which is what the load draws at the peak |

The table gives each stage's gain, the amplitude at its input that compresses it by 1 dB on its own, and its input, output and compression at -15 dBm, all in volts peak differential. It is written by `python3 model/ember_model.py budget --parameters MODEL_JSON` from the model bench's parameters (runs build/runs/me/model_g at tt and slow, 2026-12-21, extracted core).

Corner tt: P1dB -14.71 dBm, small-signal gain 14.92 dB.

| Stage | Gain | 1 dB compression at its input (V) | Input (V) | Output (V) | Compression (dB) |
|---|---|---|---|---|---|
| RF divider | 0.726 | linear | 0.1591 | 0.1155 | 0.00 |
| quad and switching | 1.710 | 0.160 | 0.1155 | 0.1874 | -0.45 |
| IF stage | 2.424 | 0.282 | 0.1874 | 0.4378 | -0.32 |
| followers | 0.934 | past the sweep | 0.4378 | 0.4017 | -0.15 |

Corner slow (-20 °C): P1dB -15.86 dBm, small-signal gain 13.83 dB.

| Stage | Gain | 1 dB compression at its input (V) | Input (V) | Output (V) | Compression (dB) |
|---|---|---|---|---|---|
| RF divider | 0.703 | linear | 0.1591 | 0.1118 | 0.00 |
| quad and switching | 1.644 | 0.135 | 0.1118 | 0.1709 | -0.63 |
| IF stage | 2.380 | 0.238 | 0.1709 | 0.3890 | -0.38 |
| followers | 0.903 | past the sweep | 0.3890 | 0.3417 | -0.24 |

At fast (85 °C) the model gives P1dB = -13.54 dBm (same run). The stretch row p1db reads tt only.

The followers' sweep reaches 0.54 V at the IF stage's output without 1 dB of compression, so their 1 dB point lies past it. Three choices of the budget are not obvious:

- The IF stage has no PMOS bleed into its loads. A bleed source stops sourcing when its drain nears vcc, so the stage's output can rise by no more than its load drop whatever the bleed does. The drop is 0.32 V at tt, the largest that keeps the IF level at or above 1.2 V at slow, 85 °C (row if_level).
- The pull-down is DC coupled. An AC-coupled pull-down would give the followers a different gain at DC and at the IF, and a trim step would reach the comparator larger than it settles.
- The degeneration also raises the quad's offset at rest against its switching gain, so the quad has eight separate instances a device (Offset and trim, below).

For spectra the model runs the chain in time: the quad's spline transfer times a switching waveform, the mixer-load pole, the IF chain's transfer and then its two poles. Only the fundamental of the switching waveform is measured, so its harmonics come from a tanh limiter with the same fundamental. LO lines appear only as mixing products, because the model is balanced.

## Offset and trim

The untrimmed offset is 13.8 mV sigma at tt on the extracted core with the LO at rest (`make mismatch`, 200 samples, run build/mismatch of 2026-12-21, circuit of commit 85b034c), and the model uses that figure. The quad carries most of it: with the quad's 32 instances mismatch-free the same target gave 7.9 mV on the schematic of an earlier step of the re-size (doc/failures.rst). With the LO running the offset at fast spreads with a magnitude of 11.6 mV mean and 8.6 mV sigma over 100 samples (`make leak-mismatch`, below). The model reads the DAC at codes 0, 31, 32 and 63, each from its own operating point, and takes the larger of the mean step and the step at the carry. An earlier version of this block bench held each code for a 2 ns transient slot, as the dac bench does, and read 2.75 mV at the carry at tt against 2.27 mV from operating points, because the output still moved by a few tenths of a mV at the end of the slot. The model therefore uses operating points.

The capture range is the smaller side of the DAC range, less the largest step, less three comparator sigmas (1.16 mV at tt, eight cascoded preamplifier instances a side, from the comparator_offset bench). model/trim_search.py models the search of rtl/trim_sar.sv: code 32 held, pass A straight, pass B swapped with its decisions inverted, six decisions each from the MSB, and the final code (kA + kB + 1) / 2, with 0 and 63 as rails. trim_sat is raised only when both passes end at the same rail. Because each pass stops at the code below the crossing, the noiseless residual reaches one whole step, not half of one. The residual after trim adds the swap residual (0.3 mV), the sampled LO ripple (0.52 mV) and DAC settling (0.2 mV) to it, all aligned.

## Noise

The noise bench (benches/noise_bench.py) gives the SSB noise figure at 28 GHz as an estimate. It runs the quad and mixing block decks for the 28 GHz path, and then benches/noise.sp, which holds the LO pair switched with 100 uA between its bases and runs .noise at 1 GHz from the RF source's EMF to the IF pins. Two quantities of that deck feed the estimate: inoise_spectrum, the input-referred noise, which gives the static noise factor F_0 (nf_static_db), and the RF pin voltage of an .ac run at 1 GHz with a 1 V EMF, which gives the static divider D_0 (divider_static). onoise_spectrum gives the output noise density for the trim budget and does not enter the noise figure.

With the LO pair held, the source reaches the IF pins through

    H_0 = D_0 g_m Z_IF

and while the LO runs, the 28 GHz signal reaches them through

    H = D g_m k_rf c_sw Z_IF

where Z_IF is the transfer from the quad's differential current to the IF pins at 1 GHz, the same in both cases. The static factor splits into the source and the device parts,

    F_0 = 1 + N_dev / (4 k T R_s |H_0|^2)

and N_dev, the device noise at the IF pins, is taken at its held value while the LO runs. The LO pair's own noise is common mode at the balanced quad, and each quad pair adds its noise for the half cycle in which it conducts. The source noise reaches the IF from the RF band and the image band, and from the bands around the odd LO harmonics, which for a square wave add up to pi^2/4 times the RF band. The SSB noise factor is therefore

    F = pi^2/4 + (F_0 - 1) (D_0 / (D k_rf c_sw))^2

With D = D_0, k_rf = 1 and c_sw = 2/pi it is F_0 pi^2/4, the estimate that the bench gave before (nf_square_db). The source term is the square-wave value and therefore an upper bound, because the divider and the quad fall off at the harmonic bands. The RF and image bands alone give 2 in place of pi^2/4, which would lower the figure below by 0.12 dB. The figure stays an estimate, because .noise sees one operating point and ngspice's devices are silent in transient, so noise that the switching itself adds or folds (the LO pair during its transitions, the tail near the LO harmonics) is not simulated.

You run the bench with

    signoff sim signoff/ember_mixer.toml noise --corner tt --out build/runs/drive/noise_tt

It prints each term. At the three corners (run build/runs/me/noise_g of 2026-12-21, decks of commit bc41077, extracted core) it gave:

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| nf_static_db | 10 log F_0 | 4.15 dB | 3.85 dB | 4.52 dB |
| divider_static | D_0 | 0.965 | 0.966 | 0.963 |
| divider | D | 0.726 | 0.703 | 0.749 |
| rf_factor | k_rf | 1.056 | 1.052 | 1.057 |
| switching | c_sw | 0.462 | 0.455 | 0.470 |
| nf_square_db | 10 log (F_0 pi^2/4) | 8.07 dB | 7.77 dB | 8.45 dB |
| nf_ssb_db | 10 log F, read by the stretch row noise_figure (at most 14 dB) | 11.57 dB | 11.52 dB | 11.70 dB |

The model bench reports the same estimate from its own mixing and noise runs.

The decision noise at the comparator combines the output noise density over the preamplifier's noise bandwidth with the preamplifier's own noise referred to its input. The comparator block deck (benches/model/comparator.sp) takes the bandwidth from the integral of the squared .ac response and the own noise from .noise, with the latch in reset. This is also an estimate, because ngspice's devices are silent in transient.

## Running the model

The model bench runs at tt in CI, where the rows model_gain (at most 0.5 dB) and p1db (stretch, at least -15 dBm) read it:

    signoff sim signoff/ember_mixer.toml model --corner tt --out build/runs/model/tt

It prints these figures, and writes model.json with the parameters into its run folder.

| Figure | Source | tt, 2026-12-21 |
|---|---|---|
| gain_db | model, RF -30 dBm | 14.90 dB |
| transistor_gain_db | transistors, conversion deck with the extracted core | 14.99 dB |
| gain_error_db | both | 0.09 dB |
| p1db_dbm | model | -14.71 dBm (stretch row, met) |
| droop_db | model, IF roll-off from 0.5 GHz to 4 GHz only | 0.99 dB |
| nf_ssb_db | .noise estimate, scaled by the measured factors | 11.57 dB |
| step_mv, range_mv | model from DAC operating points | 2.19 mV, 69.1 mV |
| capture_mv | model | 63.5 mV |
| outside_capture_pct | model, untrimmed parts outside the capture range | 0.0004% |
| residual_mv | model, noiseless search plus the aligned terms | 3.21 mV |
| decision_noise_mv | .noise estimate | 0.55 mV |

The figures are from run build/runs/me/model_g (decks of commit bc41077, extracted core), which took 71.4 CPU-s of ngspice. On the chain before its re-budget the bench took 56.4 CPU-s to 67.1 CPU-s. It exits non-zero when ngspice fails, when a log shows a transient operating point or an error, or when a figure or file is missing.

With the planted fault tests/faults/tail_reference_halved.patch applied to a copy of the cells (the mixer tail's reference current halved in bias), the model gave 11.68 dB and the transistors 11.77 dB at tt, against 14.90 dB and 14.99 dB without it (run build/runs/model/fault in a patched clone of commit bc41077). The model follows the tail current because its quad and mixing benches see the halved tail (run build/runs/model/fault, with build/model_fault/fault.toml).

The long records are make targets. Each first runs the model bench at tt into build/model/run and reads its model.json.

| Target | Output | Source |
|---|---|---|
| `make compression` | build/model/compression.csv (rf_dbm, transistor_gain_db, model_gain_db) | transistors and model |
| `make intermod` | build/model/intermod.csv, two tones 10 MHz apart, and IIP3 | model |
| `make if-spectrum` | build/model/if_spectrum.csv, 10 MHz lines to 200 GHz at RF -30 dBm | model |
| `make trim-noise` | the search with noisy decisions, case S1 of the second review | model |

## Recorded runs

Every run below was at tt with the extracted core. The intermodulation, spectrum and trim-noise runs are of 2026-12-20, on the chain before its re-budget, and were not rerun.

`make compression` (run build/model of 2026-12-21, circuit of commit 85b034c, 13 transistor runs of 17 CPU-s to 24 CPU-s) gave these gains. The model stays 0.09 dB to 0.21 dB under the transistors over the whole sweep. The transistors reach 1 dB of compression at -14.4 dBm and the model at -14.7 dBm.

| RF (dBm) | Transistors (dB) | Model (dB) |
|---|---|---|
| -35 | 15.00 | 14.91 |
| -30 | 14.99 | 14.90 |
| -25 | 14.96 | 14.84 |
| -20 | 14.83 | 14.67 |
| -17.5 | 14.64 | 14.44 |
| -15 | 14.22 | 14.00 |
| -12.5 | 13.34 | 13.14 |
| -10 | 11.81 | 11.63 |
| -7.5 | 9.73 | 9.55 |
| -5 | 7.40 | 7.20 |

`make intermod` (model) gave IIP3 = -13.3 dBm per tone from the lowest level (-45 dBm a tone), where the third-order products rise 3 dB a dB. Above -25 dBm the extrapolated figure moves as the followers limit.

`make if-spectrum` (model) gave the IF at -13.97 dBm for RF at -30 dBm. The strongest other lines were RF + LO at 55 GHz (-29.2 dBc), the IF's third harmonic at 3 GHz (-45.6 dBc), 3LO - RF at 53 GHz (-64.4 dBc) and 3RF - LO at 57 GHz (-64.5 dBc).

`make trim-noise` (model, 2,000,000 parts, seed 1) runs case S1: the largest step of 2.45 mV, offsets spread evenly over the capture range, and the other terms (1.02 mV) at their worst. Without decision noise no part exceeds 4 mV (largest residual 2.45 mV), and the share over 4 mV reaches 0.01% at 0.392 mV rms of decision noise. With the cascoded comparator the model bench puts the decision noise at 0.525 mV rms at tt (run build/lead/model_tt of 2026-12-20, extracted core: 14.3 nV/√Hz at the IF over the comparator's 0.97 GHz noise bandwidth, and 0.28 mV of its own), and `python3 model/trim_search.py --sigma-mv 0.525 --comparator-sigma-mv 1.16 --capture-mv 59` leaves 0.064% of parts over 4 mV, with none flagged by trim_sat. The case is unmet (doc/attempts/decision_noise.md).

## Limits of the model

- Every parameter comes from typical-corner runs in CI. The bench can run at other corners, but no row reads it there.
- The switching harmonics in the spectra are assumed, and the poles above 8 GHz are extrapolated, so lines above the IF band are estimates.
- Mismatch is not modelled: the untrimmed offset is the recorded sigma, and the model shows no LO feedthrough.
- The compression of the RF input divider with level is not modelled. The divider is taken at -30 dBm.
