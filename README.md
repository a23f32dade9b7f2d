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

Every figure below comes from the clean-clone CI run of 2026-12-21 at commit
bc41077 (`bash .ci/run` with an empty HOME, which runs `signoff run` on
signoff/ember_core.toml and signoff/ember_mixer.toml). Both ended SIGNOFF PASS.
The core (mixer core and first IF stage) is simulated as its layout
extraction, capacitance only. Every other block is its schematic. signoff's
table words every ember_mixer row "met on the schematic" because the
configuration is of kind models, and its notes list the blocks simulated from
their netlists, which exclude ember_core. Each row holds at tt, slow and fast.
Rows marked with both temperature ends also ran at -20 °C and 85 °C at each
corner, and rows with samples ran five fixed-seed mismatch samples a corner.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| conversion_gain | at least 12 dB | 13.89 dB | slow | 13.89 to 16.03 dB |
| if_flatness (both ends) | at most 3 dB | 1.86 dB | slow, 85 °C | 1.15 to 1.86 dB |
| lo_feedthrough (samples) | at most -30 dBm | -42.3 dBm | fast, sample 2 | -58.8 to -42.3 dBm |
| power | at most 60 mW | 52.1 mW | tt | |
| trim_offset (samples) | at most 4 mV | 1.87 mV | slow, sample 4 | 0.02 to 1.87 mV |
| offset_before_trim (samples, reported) | none | 15.0 mV | | 0.59 to 15.0 mV |
| trim_range (both ends) | at least 60 mV | 64.7 mV | slow, 85 °C | 64.7 to 72.6 mV |
| trim_lsb (both ends) | at most 2.5 mV | 2.34 mV | fast, 85 °C | 2.12 to 2.34 mV |
| trim_monotonic (both ends) | at least 0 mV | 1.92 mV | slow, 85 °C | 1.92 to 2.27 mV |
| function_tt | at least 12 dB | 15.00 dB | tt | |
| function | at least 12 dB | 13.90 dB | slow | 13.90 to 16.03 dB |
| vce_max (both ends) | at most 1.5 V | 1.383 V | slow, -20 °C | 1.245 to 1.383 V |
| model_gain (tt) | at most 0.5 dB | 0.09 dB | tt | model 14.90 dB, transistors 14.99 dB |
| p1db (stretch, model, tt) | at least -15 dBm | -14.71 dBm | tt | met |
| noise_figure (stretch, an estimate from .noise) | at most 14 dB | 11.57 dB | tt | scaled by the measured divider and switching |
| logic_bench | 0 | 0 failures | | 15,465 checks |
| logic_slack | at least 0 ns | 0.05 ns | slow library, setup at dac | |
| logic_routing | 0 | 0 violations | | |

The trim bench found codes 25 to 35 on the fifteen samples, with trim_sat low
on each. The chip bench found code 32 at each corner, and its mission-mode
offset after the hand-over was 0.02 mV to 0.53 mV (figure mission_offset_mv,
no row).

Four planted faults are caught, each a patch applied to a copy: the mixer
tail reference halved in bias (conversion_gain falls to 10.6 dB at slow and
12.9 dB at best), DAC bits 4 and 5 swapped at the level shifters
(trim_monotonic at -71 mV to -63 mV), pass B's decision not inverted
(logic_bench, 1,634 failures) and the quad collectors drawn uncrossed (lvs of
ember_core). A model bench run on a patched copy of the chain before its
re-budget (build/runs/model/fault) put the model's gain with the halved tail
at 12.0 dB against 12.2 dB on transistors at tt. It was not rerun on this
chain.

The core's own configuration, signoff/ember_core.toml, ended SIGNOFF PASS in
the same run: zero DRC errors in the kit's KLayout deck, an LVS match, the
extraction, the quad_uncrossed layout fault caught by lvs, and the row
core_gain (the core with the bias and IF followers, LO from a 20 ohm drive) at
all three corners, 13.93 dB at worst (slow). The core measures 47.45 um by
139.89 um, with every path sized for its current at fast, 85 °C
(tests/test_layout_current.py).

The trim logic through the kit's stock OpenROAD flow (flow/run.sh, slow and
fast libraries, 5% derate) takes 4,006 um2 of cells (265 cells, 31 of them
flip-flops) on a 142.9 um square die with its power ring, and 1.05 mW to
1.62 mW at 250 MHz with the flow's default activity, during the search only.

The project's own rows hold the comparator block bench, the IF level, the IF
port of the followers' cross-coupled pull-down, the LO-peak DC points, the LO
drive and the PTAT loop in bias at every corner, and at both temperature ends
where they run there:

| Row | Limit | Worst | Where |
|---|---|---|---|
| comparator_decisions | 1 | 1 | every point |
| comparator_delay | at most 1.5 ns | 1.18 ns | slow, 85 °C |
| comparator_vce | at most 1.5 V | 0.65 V | slow, -20 °C |
| comparator_gain | at least 10 | 12.7 | fast, 85 °C |
| comparator_tail | at least 0.25 V | 0.352 V | slow, -20 °C |
| if_level | at least 1.2 V | 1.218 V | slow, 85 °C |
| if_port_passive | at least 0 ohm | 1.21 ohm | slow, 85 °C |
| if_port_kick | at most 1% | 0.046% | fast, 85 °C |
| lo_peak_tail | at least 0.3 V | 0.428 V | slow, -20 °C |
| lo_peak_pair | at least 0.3 V | 0.378 V | slow, 85 °C |
| lo_peak_quad | at least 0 V | 0.109 V | fast, -20 °C |
| lo_drive | at most 1 dB | 0.059 dB | slow |
| bias_startup | at most 5% | 0.0001% | fast, -20 °C |
| bias_loop_overshoot | at most 20% | 0.03% | fast, -20 °C |

The chip bench at tt (search, hand-over, then conversion in mission mode) is
plotted in doc/chip_tt.png, made by doc/plot_chip.py from the chip run at tt
of the CI run above (extracted core). doc/datasheet.md gathers every figure
with its curves, and doc/tester_procedure.md gives the production sequence.

![IF output of the chip bench at tt](doc/chip_tt.png)

### The chain, re-budgeted

The chain was re-budgeted for an input 1 dB compression point of -15 dBm
(doc/model.md): the quad is eight separate instances a device with 20 ohm of
degeneration a device, the IF stage four instances a side with a 0.32 V load
drop, and the followers share 6 mA through a cross-coupled pull-down. These
figures come from runs of 2026-12-21 on the extracted core, on the circuit of
commit 85b034c (the model, noise and lo_drive runs with the held-load decks of
commit bc41077, which change no circuit):

| Figure | Target | Result | Run |
|---|---|---|---|
| P1dB at tt, model | at least -15 dBm | -14.71 dBm (transistors -14.4 dBm) | build/runs/me/model_g, `make compression` |
| P1dB at slow and fast, model | reported | -15.86 dBm, -13.54 dBm | build/runs/me/model_g |
| gain change from 0 dBm of LO to -6 and +6 dBm | at most 1 dB | 0.059 dB at worst (slow) | lo_drive bench |
| untrimmed offset sigma, LO at rest, 200 samples | at most 14.5 mV | 13.8 mV | `make mismatch` (build/mismatch) |
| LO feedthrough, 100 samples at fast | worst at most -33 dBm | -35.4 dBm (median -46.1 dBm) | `make leak-mismatch` (build/leak_mismatch) |
| SSB noise figure, scaled by the measured factors | at most 14 dB | 11.6 dB | noise bench |
| RF and LO ports at 28 GHz and 27 GHz, tt | reported | 12.7 - j130.6 ohm (0.81 dB return loss), 96.0 - j12.2 ohm (23.7 dB) | `make ports` |
| conventional core against the swapped one at 28 GHz | reported | 1.20 dB ahead with the drawn core's capacitance | `make conventional` |

The smallest trim range, 64.7 mV at slow, 85 °C, is 4.7 sigma of the
untrimmed offset. The datasheet (doc/datasheet.md) states each figure with its
conditions, and doc/design_review.rst rows Y1 to Y10 give the findings behind
them.

### Process crossings

The ten crossings that hold the worst figures ran on 2026-12-21 on the circuit
of commit 85b034c (`python3 benches/crossings.py` with their names, extracted
core). Every figure held the plan's budget, which is tighter than the
specification's limits. doc/crossings.md holds the table with its command,
and the worst figures of the 96-crossing run of the chain before its
re-budget. The full 96 were not rerun (about six CPU-hours).

| Figure | Budget | Worst | Where |
|---|---|---|---|
| conversion gain | at least 12.5 dB | 13.01 dB | ss, res and cap bcs, HBT wcs, 2.375 V, 85 °C |
| flatness | at most 2 dB | 1.865 dB | ss, res wcs, cap bcs, HBT wcs, 2.375 V, 85 °C |
| trim range | at least 62 mV | 64.6 mV | ss, res and cap bcs, HBT wcs, 2.375 V, 85 °C |
| largest trim step | at most 2.45 mV | 2.34 mV | ff, res, cap and HBT bcs, 2.625 V, 85 °C |
| smallest trim step | above 0 mV | 1.92 mV | ss, res wcs, cap bcs, HBT wcs, 2.375 V, 85 °C |
| largest npn13G2 VCE | at most 1.45 V | 1.409 V | ff, res wcs, cap bcs, HBT wcs, 2.625 V, -20 °C |
| tail VCE at the LO peak | at least 0.3 V | 0.421 V | ss, res and cap bcs, HBT wcs, 2.375 V, -20 °C |
| LO pair VCE at the LO peak | at least 0.3 V | 0.322 V | ff, res wcs, cap bcs, HBT bcs, 2.375 V, 85 °C |
| IF level | at least 1.2 V | 1.213 V | ff, res wcs, cap bcs, HBT bcs, 2.375 V, 85 °C |

The comparator, its level shifters and its reference did not change, so the
comparator bench was not rerun at the crossings (its worst delay on the
earlier run was 1.21 ns against 1.8 ns).

## Running it

You need the machine's tools on PATH: ngspice 45, Icarus Verilog, GNU make,
Python 3 with pip, OpenROAD and Yosys, and `signoff`, the sign-off command that
this project is judged by. The kit must be under `$PDK_ROOT` (IHP SG13G2) and
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow). Two commands do
all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make chip` | checks the machine's tools, installs the Python packages of requirements.txt if they are missing, builds the trim logic, draws the core, then runs the whole circuit at typical (search, hand-over, conversion in mission mode) and shows the deck's progress lines as it goes, about 6 CPU-minutes, before it prints the figures |
| `make test` | the same set-up, then the project's tests (pytest) and `signoff run` on every configuration in signoff/ |

Either command stops with a message naming the missing tool when ngspice,
Icarus Verilog, `signoff`, a Python with the klayout module (`$PYTHON_EXE`) or
the kit is absent. `bash .ci/run` installs the Python packages too, runs
`make test` and prints signoff/pending. Only a last line of `SIGNOFF PASS`
is signed off. signoff/pending holds only items that signoff does not judge
(budgets of the plan), so both configurations end `SIGNOFF PASS` while those
items stay open.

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
| `make mismatch` | 200 fixed-seed mismatch samples of the untrimmed DC offset at tt with the LO at rest, and their spread in build/mismatch/spread.md (about 6 CPU-minutes) |
| `make leak-mismatch` | 100 fixed-seed mismatch samples of the leak bench at fast, LO feedthrough and the offset with the LO running, spread in build/leak_mismatch/spread.md (about 65 CPU-minutes) |
| `make crossings` | the seven short benches (conversion, flatness, dac, vce, lo_peak, comparator, offset_dc) once at each of the 96 process crossings, with the worst of every figure, its corner and its budget written to build/crossings/table.md (about 6 CPU-hours, about 70 minutes on this machine at five runs at once) |
| `make solver-check` | conversion, trim and chip at tt with the committed solver settings and again with gear, reltol 1e-4 and a 1 ps step, with each figure's difference (about 35 minutes on two cores) |
| `make trim-noise` | the model of the search with noisy decisions |
| `make compression` | the model bench at tt, then the transistor conversion from -35 dBm to -5 dBm in 2.5 dB steps against the model (about 6 CPU-minutes) |
| `make intermod`, `make if-spectrum` | the model bench at tt, then two-tone intermodulation or the IF spectrum to 200 GHz from the model |
| `make ports` | the RF and LO ports' differential impedance and return loss against 100 ohm from 27 GHz to 29 GHz at tt, slow and fast, in build/ports/table.md (about 2 CPU-minutes) |
| `make conventional` | a conventional Gilbert core of the same devices (RF on a degenerated lower pair) beside the swapped core at 10, 28 and 40 GHz at tt, with the drawn core's capacitance at its common-emitter node, in build/conventional/table.md (about 6 CPU-minutes) |
| `make logic`, `make flow` | the logic's Icarus benches, or the stock OpenROAD flow on the trim logic (about 3 minutes on 2 cores); both also run in CI as command benches |
| `make if-sweep`, `make drift`, `make datasheet-plots` | the datasheet's runs: gain against IF frequency at three corners (about 2 CPU-minutes), the trimmed offset at both temperature ends with the 27 °C code held (about 20 CPU-minutes), and the plots |

`make mismatch` and `make leak-mismatch` draw the core first, and the other
targets draw it when build/gds/ember_core.gds is absent. The kit's PCell library
writes fixed files under /tmp, so two targets must not draw at once: to run
two in parallel, draw once with `make layout`, then start each with
`make -o layout TARGET`.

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
| layout/ | core.py, which draws ember_core with the kit's cells and PCells and sizes every path for its current |
| top/ | ember_analog (analog blocks and level shifters), trim_logic (the d_cosim bridge to the logic), ember_mixer (the macro) |
| rtl/ | trim_sar.sv, the two-pass search and mission-mode mux |
| flow/ | run.sh with the configuration and constraints that take the trim logic through the kit's stock OpenROAD flow |
| benches/ | ngspice decks, the bench fixtures and tester model, the measurement scripts that signoff runs after them, the command benches of the model (with its block decks in benches/model/), the noise estimate, the logic and the flow, the runners of the make targets, and the conventional core of the comparison (benches/conventional/, a reference circuit, not part of the product) |
| model/ | ember_model.py, the model of gain, IF roll-off, offset, trim and noise (doc/model.md), and trim_search.py, the search with noisy decisions |
| signoff/ | ember_mixer.toml and ember_core.toml with the locked limits they include, and pending, the list of what is not met or not built |
| tests/ | pytest tests of the measurement scripts and the model; logic/ holds the Icarus benches of the trim logic, faults/ the planted faults, cases/ the inputs the tests write |
| doc/ | datasheet.md, tester_procedure.md, model.md, design_review.rst, failures.rst, attempts/ (the unmet budgets' recorded attempts), crossings.md (the process crossings), run_time.rst (the long runs' profile and settings), and the plots with their scripts |

## Trim sequence

The tester terminates the RF port, turns the LO on, holds code[5:0] at 32 and
runs clk at 250 MHz. With trim_en asserted the logic holds the mid code for one
cycle, runs pass A with the comparator straight and pass B with its inputs
swapped and its decisions inverted, and sets the code to (kA + kB + 1) / 2, so
the comparator's own offset cancels. trim_done rises 14 cycles (56 ns) after
the first clock edge with trim_en high; trim_sat rises with it when both passes
ended at the same rail. The tester then stops clk low, writes trim_code to
code[5:0] and releases trim_en. trim_en must rise at least 1 ns before the
first rising edge, for the search registers' recovery time.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_p, rf_n | in | biased on chip (vcc - 0.35 V at 27 °C, a PTAT drop) | RF from the off-core balun, AC coupled; 12.7 - j130.6 ohm at 28 GHz at tt |
| lo_p, lo_n | in | biased on chip (vcc - 0.4 V) | LO, 100 ohm differential termination, AC coupled; 96.0 - j12.2 ohm at 27 GHz at tt |
| if_p, if_n | out | 1.22 V (slow, 85 °C) to 1.50 V (fast, -20 °C) | IF, DC coupled into 100 ohm across the pins (no DC path to ground) |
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
Run alone on this machine on 2026-12-20, on the circuit of commit d61e901, one
chip run at tt took 322 CPU-s and one trim run at fast 319 CPU-s (runs
build/lead/chipnk and build/lead/trimnk, extracted core).
`make solver-check` on 2026-12-20 compared conversion, trim and chip at tt
with gear, reltol 1e-4 and a 1 ps step, and passed: the gains differed by
0.015 dB and 0.025 dB, the offsets by at most 0.013 mV, and both found code 32.

The clean-clone CI run of commit bc41077 (2026-12-21, this 8-core machine,
`/usr/bin/time` around `bash .ci/run`, CI=true, empty HOME) took 19 min 19 s
and 130 CPU-minutes (7,699 s user, 72 s system). The run of commit d9f698d
before it, with the same circuit and the earlier held-load decks, took
19 min 30 s and 126 CPU-minutes. Item by item, from the run folders of the
bc41077 run (wall seconds of each run, about equal to its CPU time with eight
runs on eight cores):

| Item | Runs | Mean a run | Total |
|---|---|---|---|
| trim | 15 | 301 s (largest 386 s) | 75.1 min |
| chip | 3 | 349 s (largest 384 s) | 17.4 min |
| vce | 6 | 64 s | 6.4 min |
| leak | 15 | 22 s | 5.6 min |
| dac | 6 | 37 s | 3.7 min |
| lo_drive (new) | 3 | 70 s | 3.5 min |
| flow (OpenROAD, 8 cores) | 1 | 158 s wall | 2.6 min wall |
| model | 1 | 115 s | 1.9 min |
| follower_port (new) | 6 | 18 s | 1.8 min |
| comparator | 6 | 17 s | 1.7 min |
| flatness | 6 | 17 s | 1.6 min |
| noise (now a command bench with its own mixing run) | 1 | 51 s | 0.8 min |
| conversion | 3 | 15 s | 0.8 min |
| bias_loop, lo_peak, offset_dc, logic | 19 | 2 s to 5 s | 1.0 min |
| faults of ember_mixer (conversion at 3 corners, dac at 6 points, logic) | | | about 1.5 min wall |
| ember_core: DRC, LVS, extraction, core bench, layout fault | | | under 1 min |
| pytest, layout, pip | | | under 1 min |

The 18 long runs hold about 74% of the total. The whole run stays under the
180 CPU-minutes of the budget, and would take about 65 minutes on a 2-core
machine, inside CI's two hours, if the machine is as fast as in this run. The
earlier CI runs of commit 930a3e8 and d61e901 took 142, 127 and 169
CPU-minutes, the last on a machine a third slower for the same work, so a slow
machine could come near the budget. A trim run averaged 301 s, inside the
6 CPU-minute target, but the largest took 386 s and the largest chip run
384 s, so the target stays listed in signoff/pending.

## Open items

signoff/pending, which CI prints, lists what is not met: the capture range of
the search (58.3 mV at slow, 85 °C against the plan's 60 mV), the
decision-noise case S1 (0.55 mV rms of decision noise at tt against the
0.39 mV rms that 0.01% of parts over 4 mV allows), the settling of the
comparator when the routed logic drives the DAC as late as the flow's slow
library allows, and the CPU target of a long run. doc/attempts/ records the
attempts at the capture range, the decision noise and the untrimmed offset,
and doc/design_review.rst the findings behind each. The stretch row p1db is
met on the model at tt since the chain's re-budget.
