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

Every figure below comes from the second clean-clone CI run of 2026-12-20
(`bash .ci/run`, which runs `signoff run signoff/ember_mixer.toml`), simulated on
the schematic with estimated wire loads. Nothing is extracted yet. Each row holds
at tt, slow and fast; rows marked with both temperature ends also ran at -20 °C
and 85 °C at each corner, and rows with samples ran five fixed-seed mismatch
samples a corner.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| conversion_gain | at least 12 dB | 13.68 dB | fast | 13.68 to 14.72 dB |
| if_flatness (both ends) | at most 3 dB | 1.14 dB | slow, 85 °C | 0.69 to 1.14 dB |
| lo_feedthrough (samples) | at most -30 dBm | -40.1 dBm | fast, sample 1 | -76.0 to -40.1 dBm |
| power | at most 60 mW | 42.5 mW | tt | |
| trim_offset (samples) | at most 4 mV | 2.35 mV | fast, sample 1 | 0.08 to 2.35 mV |
| offset_before_trim (samples, reported) | none | 17.7 mV | fast, sample 2 | 0.09 to 17.7 mV |
| trim_range (both ends) | at least 60 mV | 63.3 mV | fast, 85 °C | 63.3 to 68.9 mV |
| trim_lsb (both ends) | at most 2.5 mV | 2.23 mV | tt, -20 °C | 2.04 to 2.23 mV |
| trim_monotonic (both ends) | at least 0 mV | 1.92 mV | fast, 85 °C | 1.92 to 2.06 mV |
| function_tt | at least 12 dB | 14.51 dB | tt | |
| function | at least 12 dB | 13.67 dB | fast | 13.67 to 14.71 dB |
| vce_max (both ends) | at most 1.5 V | 1.381 V | slow, -20 °C | 1.268 to 1.381 V |
| noise_figure (stretch, an estimate from .noise) | at most 14 dB | 11.3 dB | tt | |
| model_gain, logic_bench, logic_slack, logic_routing | | not built yet | | listed in signoff/pending |
| p1db (stretch) | at least -15 dBm | not built yet | | listed in signoff/pending |

After the hand-over the chip bench's mission-mode offset was 1.07 mV to 1.16 mV
at the three corners (figure mission_offset_mv, no row), and the search found
code 31 at each.

The project's own rows hold the comparator block bench and the LO-peak DC points
at every corner and both temperature ends:

| Row | Limit | Worst | Where |
|---|---|---|---|
| comparator_decisions | 1 | 1 | every point |
| comparator_delay | at most 1.8 ns | 1.20 ns | slow, 85 °C |
| comparator_vce | at most 1.5 V | 1.00 V | slow, -20 °C |
| comparator_gain | at least 10 | 12.4 | fast, 85 °C |
| comparator_tail | at least 0.25 V | 0.293 V | slow, -20 °C |
| lo_peak_tail | at least 0.3 V | 0.433 V | fast, 85 °C |
| lo_peak_pair | at least 0.3 V | 0.466 V | slow, -20 °C |
| lo_peak_quad | at least 0 V | 0.103 V | fast, -20 °C |

The chip bench at tt (search, hand-over, then conversion in mission mode) is
plotted in doc/chip_tt.png, made by doc/plot_chip.py from a `signoff sim` run of
the chip bench at tt on 2026-12-20 (schematic).

![IF output of the chip bench at tt](doc/chip_tt.png)

`make mismatch` (200 fixed-seed samples of the untrimmed DC offset at tt,
schematic, run on 2026-12-20) gave a sigma of 16.5 mV, with samples from -32.2 mV
to +53.3 mV.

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

Other targets: `make mismatch` runs 200 fixed-seed mismatch samples of the
untrimmed DC offset, and `make trim-noise` runs the model of the search with
noisy decisions. Their results are recorded in doc/design_review.rst.

`make crossings` runs the seven short benches (conversion, flatness, dac,
vce, lo_peak, comparator, offset_dc) once at each of the 96 process
crossings and writes the worst of every figure, its corner and its budget to
build/crossings/table.md. The whole table takes about 9 CPU-hours, so it is
not part of CI. `CROSSINGS_JOBS` sets the simulations run at once (default
6), and you can rerun a few cases in minutes, for example
`make crossings CROSSINGS_ARGS="--benches dac --corners 'ff_rw_*_cold' --out build/crossings/rerun"`.
A run that leaves no figure makes the target fail. Budget misses fail it only
with `--strict`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, lo_buffer, mixer_core, if_stage, ember_core (mixer_core and if_stage, the drawn cell), if_follower, trim_dac, comparator, level_up, level_down |
| layout/ | core.py, which draws ember_core with the kit's cells and PCells |
| top/ | ember_analog (analog blocks and level shifters), trim_logic (the d_cosim bridge to the logic), ember_mixer (the macro) |
| rtl/ | trim_sar.sv, the two-pass search and mission-mode mux |
| benches/ | ngspice decks, the bench fixtures and tester model, and the measurement scripts that signoff runs after them |
| model/ | trim_search.py, the search with noisy decisions |
| signoff/ | ember_mixer.toml and ember_core.toml with the locked limits they include, and pending, the list of what is not met or not built |
| tests/ | pytest tests of the measurement scripts and the model; faults/ holds the planted faults |
| doc/ | design_review.rst, failures.rst, core_layout.png and its script plot_layout.py |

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
| rf_p, rf_n | in | biased on chip (vcc - 0.3 V) | RF from the off-core balun, AC coupled |
| lo_p, lo_n | in | biased on chip (vcc - 0.4 V) | LO, 100 ohm differential termination, AC coupled |
| if_p, if_n | out | 1.30 V (slow, -20 °C) to 1.61 V (fast, 85 °C) | IF, DC coupled into 100 ohm differential |
| iref | in | about 0.78 V | 50 uA bench reference current into the pin |
| vcc, vdd, gnd | supply | 2.5 V, 1.2 V, 0 V | analog, logic, ground |
| clk | in | 1.2 V | 250 MHz bench clock, held low in mission mode |
| rst_n, trim_en | in | 1.2 V | reset, and search (1) or mission mode (0) |
| code[5:0] | in | 1.2 V | DAC code in mission mode |
| trim_code[5:0], trim_done, trim_sat | out | 1.2 V | result of the search |

## Run time

The long benches are slow. One chip run at typical (73 ns of transient) took
1,678 s in the first clean-clone CI run of 2026-12-20, with eight ngspice runs
sharing the eight cores, and a trim run (68 ns) 1,400 s to 1,700 s. That is about
five times the plan's 5-minute budget for a long run. ngspice takes 1 ps steps
for the 27 GHz LO with about four Newton iterations a step, and the PSP models
of the level shifters, DAC and comparator cost about half of each iteration.
The whole `bash .ci/run` took 75 minutes wall (465 CPU-minutes) on this
8-core machine in the second clean-clone CI run of 2026-12-20. The 18 long runs
(trim at three corners with five mismatch samples, chip at three corners) fill
three waves of about 25 minutes. On a 2-core machine the same run would take
about four times as long and would not fit CI's two hours.

## Open items

Everything that is not met or not built yet is listed in signoff/pending,
which CI prints. The core is not drawn yet, so every figure above is from the
schematic with estimated wire loads.
