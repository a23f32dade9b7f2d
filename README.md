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

RESULTS_TABLE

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

Other targets: `make mismatch` runs 200 fixed-seed mismatch samples of the
untrimmed DC offset, and `make trim-noise` runs the model of the search with
noisy decisions. Their results are recorded in doc/design_review.rst.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, lo_buffer, mixer_core, if_stage, ember_core (mixer_core and if_stage, the cell to be drawn), if_follower, trim_dac, comparator, level_up, level_down |
| top/ | ember_analog (analog blocks and level shifters), trim_logic (the d_cosim bridge to the logic), ember_mixer (the macro) |
| rtl/ | trim_sar.sv, the two-pass search and mission-mode mux |
| benches/ | ngspice decks, the bench fixtures and tester model, and the measurement scripts that signoff runs after them |
| model/ | trim_search.py, the search with noisy decisions |
| signoff/ | ember_mixer.toml with the locked limits it includes, and pending, the list of what is not met or not built |
| tests/ | pytest tests of the measurement scripts and the model |
| doc/ | design_review.rst, failures.rst |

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

CPU_TIME

## Open items

Everything that is not met or not built yet is listed in signoff/pending,
which CI prints. The core is not drawn yet, so every figure above is from the
schematic with estimated wire loads.
