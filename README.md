# ember-mixer

ember-mixer is a hard macro in IHP SG13G2 that converts one 28 GHz receive
channel to a DC-coupled IF of DC to 4 GHz. It is a Gilbert cell with its
ports swapped: the LO drives the lower npn13G2 pair and the RF drives the
quad, so each RF pair carries the whole tail current for half an LO cycle and
the capacitance at its emitters sits behind a hard-switched device. A limiting
LO buffer, a degenerated IF stage with emitter followers, a 6-bit offset DAC
at the mixer load, a clocked comparator, level shifters and a SystemVerilog
successive-approximation search complete the macro. In production the search
sets the DAC code with the RF port terminated and the LO on; in mission mode
the code is a pin.

```
 rf_p/n ─────────────────┐
                         ▼
 lo_p/n ─► lo_buffer ─► ember_core ──────────► if_follower ─► if_p/n (100 ohm)
           (limiter,    (LO pair, RF quad,        (EFs)           │
            EFs)         loads, IF stage 1)                       │
                         ▲ mix_p/n                                ▼
                      trim_dac ◄─ level_up ×8 ◄─┐          comparator (swap,
                      (6 bit,                   │          npn preamp, hv latch)
                       sg13_hv)                 │                 │ level_down
 clk, rst_n, trim_en, code[5:0] ──────────► trim_sar (1.2 V) ◄────┘
 iref ─► bias (mirrors to every block)            └─► trim_code[5:0], trim_done, trim_sat
```

## Results

Every figure below comes from the clean-clone CI runs of 2026-12-20 at commits
7bcfa73 and 3e1fd3d, which gave the same figures to the last digit (`bash
.ci/run` with an empty HOME, which runs `signoff run` on signoff/ember_core.toml
and signoff/ember_mixer.toml). Between the two commits only documents and the
make targets' own scripts changed. The core (mixer core and
first IF stage) is simulated as its layout extraction, capacitance only. Every
other block is its schematic. signoff's table words every ember_mixer row "met
on the schematic" because the configuration is of kind models, and its notes
list the blocks simulated from their netlists, which exclude ember_core. Each
row holds at tt, slow and fast. Rows marked with both temperature ends also ran
at -20 °C and 85 °C at each corner, and rows with samples ran five fixed-seed
mismatch samples a corner.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| conversion_gain | at least 12 dB | 14.20 dB | slow | 14.20 to 16.92 dB |
| if_flatness (both ends) | at most 3 dB | 1.47 dB | slow, 85 °C | 0.90 to 1.47 dB |
| lo_feedthrough (samples) | at most -30 dBm | -35.0 dBm | fast, sample 4 | -60.0 to -35.0 dBm |
| power | at most 60 mW | 45.1 mW | tt | |
| trim_offset (samples) | at most 4 mV | 2.23 mV | tt, sample 1 | 0.11 to 2.23 mV |
| offset_before_trim (samples, reported) | none | 60.9 mV | | 2.57 to 60.9 mV |
| trim_range (both ends) | at least 60 mV | 62.6 mV | slow, -20 °C | 62.6 to 74.3 mV |
| trim_lsb (both ends) | at most 2.5 mV | 2.40 mV | fast, -20 °C | 2.04 to 2.40 mV |
| trim_monotonic (both ends) | at least 0 mV | 1.87 mV | slow, -20 °C | 1.87 to 2.29 mV |
| function_tt | at least 12 dB | 15.61 dB | tt | |
| function | at least 12 dB | 14.20 dB | slow | 14.20 to 16.92 dB |
| vce_max (both ends) | at most 1.5 V | 1.384 V | slow, -20 °C | 1.231 to 1.384 V |
| noise_figure (stretch, an estimate from .noise) | at most 14 dB | 7.90 dB | tt | |
| model_gain, logic_bench, logic_slack, logic_routing | | not built yet | | listed in signoff/pending |
| p1db (stretch) | at least -15 dBm | not built yet | | listed in signoff/pending |

The chip bench found code 32 at each corner, and its mission-mode offset after
the hand-over was 0.07 mV to 0.82 mV (figure mission_offset_mv, no row).

The core's own configuration, signoff/ember_core.toml, ended SIGNOFF PASS in
the same run: zero DRC errors in the kit's KLayout deck, an LVS match (56
devices, 14 ports), the extraction, the quad_uncrossed layout fault caught by
lvs, and the row core_gain (the core with the bias and IF followers, LO from a
20 ohm drive) met at all three corners (14.18 dB to 16.87 dB). The core measures 49.3 um
by 78.3 um.

The project's own rows hold the comparator block bench, the LO-peak DC points
and the PTAT loop in bias at every corner and both temperature ends:

| Row | Limit | Worst | Where |
|---|---|---|---|
| comparator_decisions | 1 | 1 | every point |
| comparator_delay | at most 1.8 ns | 1.20 ns | slow, 85 °C |
| comparator_vce | at most 1.5 V | 1.00 V | slow, -20 °C |
| comparator_gain | at least 10 | 12.4 | fast, 85 °C |
| comparator_tail | at least 0.25 V | 0.293 V | slow, -20 °C |
| lo_peak_tail | at least 0.3 V | 0.428 V | slow, -20 °C |
| lo_peak_pair | at least 0.3 V | 0.392 V | slow, 85 °C |
| lo_peak_quad | at least 0 V | 0.094 V | fast, -20 °C |
| bias_startup | at most 5% | 0.0001% | fast, -20 °C |
| bias_loop_overshoot | at most 20% | 0.03% | fast, -20 °C |

The chip bench at tt (search, hand-over, then conversion in mission mode) is
plotted in doc/chip_tt.png, made by doc/plot_chip.py from a `signoff sim` run of
the chip bench at tt on 2026-12-20 (extracted core, run build/lead/chipnk).

![IF output of the chip bench at tt](doc/chip_tt.png)

### Process crossings

`make crossings` ran the seven short benches at all 96 process crossings on
2026-12-20 (extracted core). Every figure held the plan's budget, which is
tighter than the specification's limits. doc/crossings.md holds the whole
table with its commands.

| Figure | Budget | Worst | Where |
|---|---|---|---|
| conversion gain | at least 12.5 dB | 13.15 dB | ss, res and cap bcs, HBT wcs, 2.375 V, 85 °C |
| flatness | at most 2 dB | 1.47 dB | ss, res wcs, cap bcs, HBT wcs, 2.375 V, 85 °C |
| trim range | at least 62 mV | 62.6 mV | ss, res wcs, cap bcs, HBT wcs, 2.375 V, -20 °C |
| largest trim step | at most 2.45 mV | 2.42 mV | ff, res, cap and HBT bcs, 2.625 V, -20 °C |
| smallest trim step | above 0 mV | 1.87 mV | ss, res wcs, cap bcs, HBT wcs, 2.375 V, -20 °C |
| largest npn13G2 VCE | at most 1.45 V | 1.409 V | ff, res wcs, cap bcs, HBT wcs, 2.625 V, -20 °C |
| tail VCE at the LO peak | at least 0.3 V | 0.421 V | ss, res and cap bcs, HBT wcs, 2.375 V, -20 °C |
| LO pair VCE at the LO peak | at least 0.3 V | 0.349 V | ff, res wcs, cap bcs, HBT bcs, 2.375 V, 85 °C |
| comparator decision delay | at most 1.8 ns | 1.21 ns | ss, res wcs, cap bcs, HBT wcs, 2.375 V, 85 °C |

The trim bench with five fixed-seed samples at the crossing with the largest
step (ff, bcs, 2.625 V, -20 °C) left 0.31 mV to 2.02 mV after the hand-over
(run build/lead/trim_cross of 2026-12-20, extracted core).

`make mismatch` (200 fixed-seed samples of the untrimmed DC offset at tt,
extracted core, run on 2026-12-20) gave a sigma of 19.1 mV, with samples from
-50.1 mV to +55.2 mV. The smallest trim range at the crossings is 3.3 sigma of
that, a yield risk that doc/design_review.rst records.

## Running it

You need the machine's tools on PATH: ngspice 45, Icarus Verilog, GNU make,
Python 3 with pip, and `signoff`, the sign-off command that this project is
judged by. The kit must be under `$PDK_ROOT` (IHP SG13G2). Two commands do
all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make chip` | builds the trim logic and runs the whole circuit at typical: search, hand-over, conversion in mission mode, and prints its figures |
| `make test` | builds, runs the project's tests (pytest), then `signoff run` on every configuration in signoff/ |

`bash .ci/run` installs the Python packages in requirements.txt, runs
`make test` and prints signoff/pending. Only a last line of `SIGNOFF PASS`
is signed off. While the items in signoff/pending stand, the verdict is
`SIGNOFF OPEN`.

`make layout` draws the core (the mixer core and the first IF stage) with
layout/core.py and writes build/gds/ember_core.gds, which is never committed.
It reads every device size from cells/mixer_core.spice and cells/if_stage.spice,
so after a re-size you only rerun it. `make test` draws it before the sign-off,
and signoff/ember_core.toml checks its DRC, LVS and extraction and holds the
core bench (benches/core.sp) to its row. Every bench of the macro simulates the
extracted core. doc/core_layout.png is drawn from the GDS by
`python3 doc/plot_layout.py`.

![ember_core layout](doc/core_layout.png)

Other targets, none of them part of CI:

| Target | What it does |
|---|---|
| `make mismatch` | 200 fixed-seed mismatch samples of the untrimmed DC offset at tt (about 5 CPU-minutes) |
| `make crossings` | the seven short benches (conversion, flatness, dac, vce, lo_peak, comparator, offset_dc) once at each of the 96 process crossings, with the worst of every figure, its corner and its budget written to build/crossings/table.md (about 6 CPU-hours, about 70 minutes on this machine at five runs at once) |
| `make solver-check` | conversion, trim and chip at tt with the committed solver settings and again with gear, reltol 1e-4 and a 1 ps step, with each figure's difference (about 35 minutes on two cores) |
| `make trim-noise` | the model of the search with noisy decisions |
| `make compression` | the model bench at tt, then the transistor conversion from -35 dBm to -5 dBm against the model (about 4 CPU-minutes) |
| `make intermod`, `make if-spectrum` | the model bench at tt, then two-tone intermodulation or the IF spectrum to 200 GHz from the model |

`CROSSINGS_JOBS` sets the simulations that `make crossings` runs at once
(default 6), and you can rerun a few cases in minutes, for example
`make crossings CROSSINGS_ARGS="--benches dac --corners 'ff_rw_*_cold' --out build/crossings/rerun"`.
`--keep DIR` starts from the figures of an earlier run and replaces only the
corners run now. A run that leaves no figure makes the target fail. Budget
misses fail it only with `--strict`. The results of these targets are recorded
in doc/design_review.rst, doc/crossings.md and doc/run_time.rst.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, lo_buffer, mixer_core, if_stage, ember_core (mixer_core and if_stage, the drawn cell), if_follower, trim_dac, comparator, level_up, level_down |
| layout/ | core.py, which draws ember_core with the kit's cells and PCells |
| top/ | ember_analog (analog blocks and level shifters), trim_logic (the d_cosim bridge to the logic), ember_mixer (the macro) |
| rtl/ | trim_sar.sv, the two-pass search and mission-mode mux |
| benches/ | ngspice decks, the bench fixtures and tester model, and the measurement scripts that signoff runs after them |
| model/ | ember_model.py, the model of gain, IF roll-off, offset, trim and noise (doc/model.md), and trim_search.py, the search with noisy decisions |
| signoff/ | ember_mixer.toml and ember_core.toml with the locked limits they include, and pending, the list of what is not met or not built |
| tests/ | pytest tests of the measurement scripts and the model; faults/ holds the planted faults |
| doc/ | design_review.rst, failures.rst, crossings.md (the process crossings), run_time.rst (the long runs' profile and settings), and the plots with their scripts |

## Trim sequence

The tester terminates the RF port, turns the LO on, holds code[5:0] at 32 and
runs clk at 250 MHz. With trim_en asserted the logic holds the mid code for one
cycle, runs pass A with the comparator straight and pass B with its inputs
swapped and its decisions inverted, and sets the code to (kA + kB + 1) / 2, so
the comparator's own offset cancels. trim_done rises 14 cycles (56 ns) after
the first clock edge with trim_en high; trim_sat rises with it when either pass
ended at a rail. The tester then stops clk low, writes trim_code to code[5:0]
and releases trim_en.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_p, rf_n | in | biased on chip (vcc - 0.35 V at 27 °C, a PTAT drop) | RF from the off-core balun, AC coupled |
| lo_p, lo_n | in | biased on chip (vcc - 0.4 V) | LO, 100 ohm differential termination, AC coupled |
| if_p, if_n | out | 1.32 V (slow) to 1.59 V (fast) | IF, DC coupled into 100 ohm differential |
| iref | in | 0.70 V (85 °C) to 0.83 V (-20 °C) | 50 uA bench reference current into the pin |
| vcc, vdd, gnd | supply | 2.5 V, 1.2 V, 0 V | analog, logic, ground |
| clk | in | 1.2 V | 250 MHz bench clock, held low in mission mode |
| rst_n, trim_en | in | 1.2 V | reset, and search (1) or mission mode (0) |
| code[5:0] | in | 1.2 V | DAC code in mission mode |
| trim_code[5:0], trim_done, trim_sat | out | 1.2 V | result of the search |

## Run time

The long benches simulate the whole macro with the 27 GHz LO running through
the search. They run the trapezoidal method at reltol 1e-3 with a 3 ps step,
and set ngspice's `xtrtol` back to 7, because ngspice lowers the truncation
tolerance to 1 in any deck with XSPICE instances and that forced steps near
2 ps. doc/run_time.rst has the profile and the settings that were tried.
Run alone on this machine on 2026-12-20, one chip run at tt took 322 CPU-s
and one trim run at fast 319 CPU-s (runs build/lead/chipnk and
build/lead/trimnk, extracted core).
`make solver-check` on 2026-12-20 compared conversion, trim and chip at tt
with gear, reltol 1e-4 and a 1 ps step, and passed: the gains differed by
0.015 dB and 0.025 dB, the offsets by at most 0.013 mV, and both found code 32.

The two clean-clone CI runs of 2026-12-20 ran the same circuits and benches
on this 8-core machine, measured with `/usr/bin/time` around `bash .ci/run`:

| Run | Wall | CPU |
|---|---|---|
| commit 7bcfa73 | 19 min 56 s | 127 CPU-minutes (7,561 s user, 49 s system) |
| commit 3e1fd3d | 24 min 3 s | 169 CPU-minutes (10,058 s user, 63 s system) |

The second run found the machine a third slower for the same work, with
nothing else of the project running. Item by item, from the run folders (wall
seconds of each ngspice run, about equal to its CPU time with eight runs on
eight cores):

| Item | Runs | Mean a run, first and second CI run | Total, second CI run |
|---|---|---|---|
| trim | 15 | 362 s and 423 s | 105.8 min |
| chip | 3 | 347 s and 416 s | 20.8 min |
| vce | 6 | 115 s and 129 s | 12.9 min |
| leak | 15 | 31 s and 44 s | 11.1 min |
| dac | 6 | 84 s and 104 s | 10.4 min |
| flatness | 6 | 24 s and 34 s | 3.4 min |
| conversion | 3 | 24 s and 34 s | 1.7 min |
| comparator | 6 | 16 s and 17 s | 1.7 min |
| bias_loop, lo_peak, noise | 13 | 5 s | 1.0 min |
| ember_core: DRC, LVS, extraction, core bench, layout fault | | | under 1 min |
| pytest, layout, pip | | | under 1 min |

The 18 long runs hold about 75% of the total. Both runs stay under the
180 CPU-minutes of the budget, and the whole run would take about 65 to 90
minutes on a 2-core machine, inside CI's two hours. The 6 CPU-minute target
for a long run is met when the long runs are timed alone (271 s to 348 s) and
in the first CI run, but not in the second, where a trim run averaged 423 s
(7.1 CPU-minutes). The margin is thin: a slower machine, or the model, flow and
fault benches still to come, can push CI past 180 CPU-minutes.

## Open items

Everything that is not met or not built yet is listed in signoff/pending,
which CI prints: the model and its rows, the logic's benches and flow, three
planted faults, the datasheet, the tester procedure, and the decision-noise
case trim_noise.
