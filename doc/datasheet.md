# ember-mixer datasheet

ember-mixer is a hard macro in IHP SG13G2 that converts one 28 GHz receive channel to a DC-coupled IF from DC to 4 GHz, with at least 12 dB of conversion gain into 100 ohm. It is a Gilbert cell with its ports swapped: the LO drives the lower npn13G2 pair and the RF drives the quad, so each RF pair carries the whole tail current for half an LO cycle and the capacitance at its emitters sits behind a hard-switched device. A limiting LO buffer, a degenerated IF stage with emitter followers, a 6-bit offset DAC at the mixer load, a clocked comparator, level shifters and a successive-approximation search complete the macro. The search trims the IF offset once in production. In mission mode the DAC code is a pin, and the logic stays idle.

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

Every figure in this datasheet names the run that made it. Unless a section says otherwise, the runs simulate the core (the mixer core and the first IF stage) as its layout extraction, capacitance only, and every other block as its schematic. The corners are typical (tt, 2.5 V, 27 °C), slow (ss MOS, resistors, capacitors and HBTs wcs, 2.375 V and 1.14 V, -20 °C) and fast (ff, bcs, 2.625 V and 1.26 V, 85 °C).

## Pins

The macro is the subcircuit ember_mixer in top/ember_mixer.spice. Its pins, in the order of the subcircuit, are rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, clk, rst_n, trim_en, code0 to code5, trim_code0 to trim_code5, trim_done, trim_sat, vcc, vdd and gnd.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_p, rf_n | in | biased on chip, 2.07 V at tt (2.01 V slow, 2.13 V fast) | RF from the off-core balun, AC coupled, 100 ohm differential source; 12.7 - j130.6 ohm differential at 28 GHz at tt with the LO running |
| lo_p, lo_n | in | biased on chip, 2.05 V at tt (1.89 V slow, 2.21 V fast) | LO at 27 GHz and 0 dBm, 100 ohm differential termination, AC coupled; 96.0 - j12.2 ohm at 27 GHz at tt with the LO running |
| if_p, if_n | out | common mode 1.36 V at tt (1.25 V slow, 1.47 V fast) | IF, DC coupled into 100 ohm across the pins (no DC path to ground) |
| iref | in | 0.77 V at tt (0.83 V slow, 0.70 V fast) | 50 uA reference current, forced into the pin |
| vcc | supply | 2.5 V ±5% | analog supply |
| vdd | supply | 1.2 V ±5% | logic supply |
| gnd | supply | 0 V | ground |
| clk | in | 0 V to vdd | 250 MHz clock during the search, held low in mission mode |
| rst_n | in | 0 V to vdd | reset, active low |
| trim_en | in | 0 V to vdd | search (1) or mission mode (0) |
| code[5:0] | in | 0 V to vdd | DAC code in mission mode |
| trim_code[5:0] | out | 0 V to vdd | code found by the search |
| trim_done | out | 0 V to vdd | the search has finished |
| trim_sat | out | 0 V to vdd | both passes of the search ended at the same rail |

The levels come from the if_sweep bench at each corner's own temperature (LO on, eight RF tones at -46 dBm, code 32), run with `make if-sweep` on 2026-12-21 on the circuit of commit d9f698d (extracted core). The IF level is held at 1.2 V or more by the project row if_level, because the comparator needs it. Do not load the RF and LO pins with a DC path, because their bias is set on chip. A load from an IF pin to ground or to another voltage draws its DC current from vcc through the followers, and the power figures hold only for the load across the pins.

## Ports

The RF port is far from 100 ohm, because the quad's bases present a capacitance with little loss. The gain rows are available-power gains, so they hold whatever the match, and the off-core balun may tune the port out. The RF figures come from transients with the LO running (pin voltage over source current), because the switching quad loads its bases differently from the quad at rest. Impedances are differential, and return loss is against 100 ohm (`make ports`, run build/ports of 2026-12-21, circuit of commit d9f698d, extracted core).

| Port | GHz | tt | slow | fast |
|---|---|---|---|---|
| RF, LO running | 27 | 13.0 - j135.6 ohm, 0.80 dB | 13.6 - j126.3 ohm, 0.90 dB | 12.9 - j146.3 ohm, 0.71 dB |
| RF, LO running | 28 | 12.7 - j130.6 ohm, 0.81 dB | 13.2 - j121.7 ohm, 0.92 dB | 12.4 - j140.9 ohm, 0.72 dB |
| RF, LO running | 29 | 12.3 - j126.0 ohm, 0.82 dB | 13.0 - j117.4 ohm, 0.94 dB | 12.0 - j135.9 ohm, 0.73 dB |
| LO, running | 27 | 96.0 - j12.2 ohm, 23.7 dB | 102.3 - j14.4 ohm, 22.9 dB | 89.4 - j10.0 ohm, 22.3 dB |
| LO, at rest | 28 | 87.9 - j17.3 ohm, 19.0 dB | 92.7 - j18.9 ohm, 19.6 dB | 83.1 - j15.2 ohm, 18.2 dB |

The 27 GHz RF point is read with the LO at 26 GHz, because a tone at the LO's own frequency cannot be separated from it. Moving the LO from 27 GHz to 26 GHz moved the 28 GHz reading by 0.06 ohm at most. An .ac run with the LO at rest reads the RF port about 6 ohm away from the transient.

## Supplies and power

| Supply | tt | slow | fast |
|---|---|---|---|
| vcc current | 20.8 mA | 16.5 mA | 26.5 mA |
| vdd current (level shifters) | 0.02 uA | 0.02 uA | 0.07 uA |
| power, both supplies | 52.1 mW | 39.3 mW | 69.5 mW |

The figures were taken while converting, from the same if_sweep runs. The specification limits the power to 60 mW at the typical corner, where the power row gives 52.1 mW (table below). The fast corner's 69.5 mW has no limit. The logic's own power is not in these figures, because the search runs in Icarus during the simulations and draws no current from vdd there. Its power comes from the OpenROAD flow (see Trim logic).

## Trim and mission mode

The offset at the IF output is trimmed once, with the RF port terminated, the LO on and a 250 MHz clock. The logic samples the comparator, and no analog measurement is needed from the tester during the search.

1. With rst_n high, raise trim_en while clk is low. The DAC follows the search from then on.
2. The first rising edge holds the mid code, 32, for one cycle.
3. Pass A runs with the comparator straight and pass B with its inputs swapped and its decisions inverted, six decisions each, MSB first. The code moves on a rising edge, the comparator latches on the falling edge 2 ns later, and the logic reads the decision on the next rising edge.
4. The final code is (kA + kB + 1) / 2 of the two passes' codes, which cancels the comparator's own offset. On the 15th rising edge (56 ns after the first) it is written to trim_code, trim_done rises, and trim_sat rises with it if both passes ended at the same rail (code 0 or 63).
5. The code is held for as long as trim_en stays high. Stop clk low, write trim_code to code[5:0], then release trim_en.

From then on the macro is in mission mode. The DAC takes code[5:0], the search is held in reset, trim_code keeps its value until rst_n falls, and clk must stay low so the comparator does not switch next to the IF output. Write code[5:0] before you release trim_en, or the DAC will take the old code for as long as the write takes. The production procedure, with its timing, limits and log, is in doc/tester_procedure.md.

In the CI run of the table below, the trim bench's search found codes 25 to 35 on the five mismatch samples at the three corners (0.6 mV to 15.0 mV before the search, with the LO running) and left at most 1.87 mV after the hand-over, and trim_sat stayed low on every sample. The chip bench, without mismatch, found code 32 at each corner.

## Electrical characteristics

Each row below is a row of signoff/ember_mixer.toml or of the locked limits file that it includes. A figure is given at each corner, at both temperature ends where the row runs there, and as the range of the five fixed-seed mismatch samples where it has samples. The worst process crossing is the worst of the ten crossings of MOS, resistor, capacitor and HBT corners, supply and temperature that were run on this circuit (doc/crossings.md), for the figures of the short benches that ran there.

<!-- electrical table: written by doc/datasheet_table.py, edit the script, not the table -->

Every figure below comes from the clean-clone CI run of commit bc41077 on 2026-12-21, read from the run's spec/values.csv by doc/datasheet_table.py. The worst process crossing comes from the crossing table in doc/crossings.md, which names its own runs (extracted core). In the Netlist column, 'extracted core' means that the core is simulated as its layout extraction (capacitance only) and every other block as its schematic.

| Row | Parameter | Limit | Conditions | tt | slow | fast | Worst | Worst process crossing | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| conversion_gain | Conversion gain, available power, RF 28 GHz -30 dBm, LO 27 GHz 0 dBm, IF 1 GHz into 100 ohm | at least 12 dB | corner temperature | 14.99 | 13.89 | 16.03 | 13.89 (slow) | 13.01 (ss_rb_cb_hw_lv_hot) | extracted core | met |
| if_flatness | Gain at a 4 GHz IF against gain at a 0.5 GHz IF, magnitude of the difference | at most 3 dB | -20 °C / 85 °C | 1.460 / 1.515 | 1.797 / 1.865 | 1.151 / 1.197 | 1.865 (slow, 85 °C) | 1.865 (ss_rw_cb_hw_lv_hot) | extracted core | met |
| lo_feedthrough | LO feedthrough at the IF port, 27 GHz into 100 ohm, RF terminated | at most -30 dBm | 5 mismatch samples, least to greatest | -54.81 to -46.34 | -58.82 to -50.47 | -50.80 to -42.27 | -42.27 (fast, sample 2) | not run | extracted core | met |
| power | Power from both supplies while converting | at most 60 mW | tt only | 52.09 |  |  | 52.09 (tt) | 69.55 (ff_rb_cb_hb_hv_hot) | extracted core | met |
| trim_offset | IF output offset after the trim search, magnitude, RF terminated, LO on, 250 MHz clock | at most 4 mV | 5 mismatch samples, least to greatest | 0.0543 to 0.8463 | 0.2308 to 1.871 | 0.0231 to 1.047 | 1.871 (slow, sample 4) | not run | extracted core | met |
| offset_before_trim | IF output offset before the trim search, magnitude (reported) | none (reported) | 5 mismatch samples, least to greatest | 0.9867 to 12.07 | 0.5907 to 9.737 | 1.605 to 15.01 | 15.01 (fast, sample 3) | not run | extracted core | reported |
| trim_range | Trim range at the IF output, smaller of the two sides | at least 60 mV | -20 °C / 85 °C | 68.85 / 68.89 | 64.97 / 64.69 | 72.64 / 72.54 | 64.69 (slow, 85 °C) | 64.57 (ss_rb_cb_hw_lv_hot) | extracted core | met |
| trim_lsb | Largest trim step at the IF output | at most 2.5 mV | -20 °C / 85 °C | 2.215 / 2.254 | 2.124 / 2.192 | 2.324 / 2.339 | 2.339 (fast, 85 °C) | 2.339 (ff_rb_cb_hb_hv_hot) | extracted core | met |
| trim_monotonic | Smallest trim step at the IF output (negative is non-monotonic) | at least 0 mV | -20 °C / 85 °C | 2.150 / 2.124 | 2.015 / 1.924 | 2.271 / 2.268 | 1.924 (slow, 85 °C) | 1.924 (ss_rw_cb_hw_lv_hot) | extracted core | met |
| function_tt | Whole circuit with its logic: trim search, then conversion gain with the found code held | at least 12 dB | tt only | 15.00 |  |  | 15.00 (tt) | not run | extracted core | met |
| function | Whole circuit with its logic at every corner: trim search, then conversion gain | at least 12 dB | corner temperature | 15.00 | 13.90 | 16.02 | 13.90 (slow) | not run | extracted core | met |
| vce_max | Largest collector-emitter voltage of any npn13G2 while converting and trimming | at most 1.5 V | -20 °C / 85 °C | 1.333 / 1.264 | 1.383 / 1.330 | 1.286 / 1.245 | 1.383 (slow, -20 °C) | 1.409 (ff_rw_cb_hw_hv_cold) | extracted core | met |
| model_gain | Model against the transistors on conversion gain, magnitude of the difference | at most 0.5 dB | tt only | 0.0940 |  |  | 0.0940 (tt) | not run | model | met |
| p1db | Input 1 dB compression point, from the model | at least -15 dBm (stretch) | tt only | -14.71 |  |  | -14.71 (tt) | not run | model | met (stretch) |
| noise_figure | Single-sideband noise figure, an estimate from .noise | at most 14 dB (stretch) | tt only | 11.57 |  |  | 11.57 (tt) | not run | command | met (stretch) |
| logic_bench | Self-checking and reset benches of the trim logic in Icarus: failed checks and unknown outputs | at most 0 | tt only | 0 |  |  | 0 (tt) | not run | Icarus | met |
| logic_slack | Worst setup or hold slack of the routed trim logic at the slow and fast corners, 5% derate | at least 0 ns | tt only | 0.0500 |  |  | 0.0500 (tt) | not run | OpenROAD flow | met |
| logic_routing | Routing violations of the trim logic after the stock flow | at most 0 | tt only | 0 |  |  | 0 (tt) | not run | OpenROAD flow | met |
| comparator_decisions | Comparator decides +1 mV and -1 mV right in both swap states, and holds through reset | at least 1 | -20 °C / 85 °C | 1 / 1 | 1 / 1 | 1 / 1 | 1 (tt, -20 °C) | not run | schematic | met |
| comparator_vce | Largest VCE of the comparator preamplifier while clocked | at most 1.5 V | -20 °C / 85 °C | 0.6153 / 0.4664 | 0.6535 / 0.4962 | 0.6097 / 0.4623 | 0.6535 (slow, -20 °C) | not run | schematic | met |
| comparator_gain | Comparator preamplifier differential DC gain | at least 10 | -20 °C / 85 °C | 18.84 / 13.56 | 19.55 / 14.11 | 17.75 / 12.70 | 12.70 (fast, 85 °C) | not run | schematic | met |
| comparator_tail | Smallest drain-source voltage of the comparator tail | at least 0.25 V | -20 °C / 85 °C | 0.5812 / 0.7042 | 0.3518 / 0.4672 | 0.8775 / 0.9927 | 0.3518 (slow, -20 °C) | not run | schematic | met |
| comparator_delay | Logic clock fall to the decision at the logic; the trim logic's constraints allow 1.5 ns of the 2 ns before it is read | at most 1.5 ns | -20 °C / 85 °C | 0.7138 / 0.9038 | 0.9360 / 1.182 | 0.5701 / 0.7241 | 1.182 (slow, 85 °C) | not run | schematic | met |
| if_level | Common-mode level of the IF pins at rest; the comparator bench holds its rows down to 1.2 V | at least 1.2 V | -20 °C / 85 °C | 1.375 / 1.340 | 1.247 / 1.218 | 1.504 / 1.466 | 1.218 (slow, 85 °C) | 1.213 (ff_rw_cb_hb_lv_hot) | extracted core | met |
| if_port_passive | Smallest real part of the unloaded IF port's differential impedance, 10 MHz to 100 GHz | at least 0 ohm | -20 °C / 85 °C | 1.523 / 1.338 | 1.250 / 1.214 | 2.111 / 1.743 | 1.214 (slow, 85 °C) | not run | extracted core | met |
| if_port_kick | Unloaded IF port, 1 to 3 ns after a 20 ps kick, largest swing against its peak | at most 1 % | -20 °C / 85 °C | 0.0373 / 0.0383 | 0.0304 / 0.0309 | 0.0446 / 0.0458 | 0.0458 (fast, 85 °C) | not run | extracted core | met |
| lo_peak_tail | Mixer tail VCE with the LO pair held at a 0.5 V differential peak | at least 0.3 V | -20 °C / 85 °C | 0.4420 / 0.4817 | 0.4280 / 0.4335 | 0.4501 / 0.5120 | 0.4280 (slow, -20 °C) | 0.4207 (ss_rb_cb_hw_lv_cold) | extracted core | met |
| lo_peak_pair | VCE of the conducting LO pair device at the LO peak | at least 0.3 V | -20 °C / 85 °C | 0.6645 / 0.4750 | 0.5469 / 0.3779 | 0.7851 / 0.5823 | 0.3779 (slow, 85 °C) | 0.3220 (ff_rw_cb_hb_lv_hot) | extracted core | met |
| lo_peak_quad | Collector-base voltage of the RF quad at the LO peak (reverse bias is positive) | at least 0 V | -20 °C / 85 °C | 0.1130 / 0.1645 | 0.1211 / 0.2008 | 0.1092 / 0.1418 | 0.1092 (fast, -20 °C) | 0.1092 (ff_rb_cb_hb_hv_cold) | extracted core | met |
| bias_startup | PTAT loop voltage after a supply ramp from 0 V against its operating point, magnitude of the difference | at most 5 % | -20 °C / 85 °C | 2.2e-14 / 3e-05 | 2.2e-05 / 3e-05 | 6.5e-05 / 6e-05 | 6.5e-05 (fast, -20 °C) | not run | schematic | met |
| bias_loop_overshoot | Overshoot of the PTAT loop voltage after a 5 uA kick into its A side, against the step | at most 20 % | -20 °C / 85 °C | 0.0143 / 0.0060 | 0.0053 / 0.0017 | 0.0302 / 0.0172 | 0.0302 (fast, -20 °C) | not run | schematic | met |
| lo_drive | Conversion gain at LO -6 dBm and +6 dBm against the gain at 0 dBm, larger magnitude of the two differences | at most 1 dB | corner temperature | 0.0491 | 0.0588 | 0.0505 | 0.0588 (slow) | not run | extracted core | met |

<!-- end of electrical table -->

The worst process crossing column comes from the ten crossings that held the worst figures of the earlier 96-crossing run or that the re-budgeted chain is most sensitive to, run on the circuit of commit 85b034c (doc/crossings.md). The comparator bench was not rerun there, because the comparator did not change, so its rows read "not run". The rows model_gain and p1db come from the model bench at tt, logic_bench from the logic's Icarus benches and logic_slack and logic_routing from the OpenROAD flow. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

## Linearity, LO drive and noise

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| input 1 dB compression point | -14.7 dBm | -15.9 dBm | -13.5 dBm | model bench (run build/runs/me/model_g) |
| input 1 dB compression point, transistors | -14.4 dBm | | | `make compression`, interpolated between -15 dBm and -12.5 dBm |
| gain change from 0 dBm of LO to -6 dBm and +6 dBm | 0.049 dB | 0.059 dB | 0.051 dB | lo_drive bench (row lo_drive, run build/runs/me/lod_g) |
| switching factor at LO -6, 0 and +6 dBm | 0.460, 0.463, 0.469 | 0.452, 0.456, 0.463 | 0.468, 0.471, 0.476 | lo_drive bench |
| SSB noise figure, an estimate from .noise | 11.6 dB | 11.5 dB | 11.7 dB | noise bench (stretch row noise_figure at tt, run build/runs/me/noise_g) |
| untrimmed offset, LO at rest, sigma over 200 samples | 13.8 mV | | | `make mismatch` (run build/mismatch) |
| LO feedthrough over 100 mismatch samples, worst and median | | | -35.4 dBm, -46.1 dBm | `make leak-mismatch` (run build/leak_mismatch) |
| offset with the LO running over the same 100 samples, mean and sigma of its magnitude, largest | | | 11.6 mV, 8.6 mV, 43.2 mV | `make leak-mismatch` |

The model, noise and lo_drive runs are of 2026-12-21 with the decks of commit bc41077, `make compression`, `make mismatch` and `make leak-mismatch` on the circuit of commit 85b034c, the same circuit. All use the extracted core. The chain is budgeted so that the quad, the IF stage and the followers share the 1 dB at P1dB (doc/model.md). The noise figure scales the device part of the static noise factor by the measured RF divider (0.726), RF factor (1.056) and switching factor (0.462), because the device noise at the IF does not shrink with the signal at 28 GHz (doc/model.md).

## Swapped against conventional

A conventional Gilbert core built from the same devices, tail, loads, LO buffer and IF chain (the RF on the LO pair's devices with the quad's degeneration moved under them, the LO on the quad) was run beside the swapped core at tt, both as schematics, with and without 21.1 fF at each common-emitter node, the extracted capacitance of the drawn core's quad emitter nodes (`make conventional`, run build/conventional of 2026-12-21, circuit of commit d9f698d).

| RF (GHz) | Swapped | Conventional | Swapped with Cp | Conventional with Cp | Conventional ahead, with Cp |
|---|---|---|---|---|---|
| 10 | 18.65 dB | 18.33 dB | 18.51 dB | 18.30 dB | -0.21 dB |
| 28 | 16.27 dB | 17.45 dB | 15.99 dB | 17.19 dB | 1.20 dB |
| 40 | 14.47 dB | 16.38 dB | 14.12 dB | 15.99 dB | 1.88 dB |

With these devices the conventional core gives more gain at 28 GHz and above, and the capacitance at its common-emitter node costs it about as much as it costs the swapped core, so these runs do not show the swapped cell's advantage. The swapped core's largest loss is its switching factor (0.462 at tt), because its LO pair does not follow 27 GHz fully. The conventional core's switching factor was not measured. The swapped cell is what the specification asks for, and this comparison is reported, not acted on.

## Curves

Conversion gain against IF frequency, from eight RF tones at -46 dBm each with the LO at 27 GHz (`make if-sweep`, 2026-12-21, circuit of commit d9f698d, extracted core). The droop from 0.5 GHz to 4 GHz is 1.47 dB at tt, 1.79 dB at slow and 1.21 dB at fast, within 0.06 dB of the flatness bench's two-tone figures at the same temperature in the CI run (1.80 dB at slow, -20 °C, and 1.20 dB at fast, 85 °C). At 5 GHz the gain is still 11.5 dB at slow.

![Gain against IF frequency](if_gain.png)

Trim DAC transfer at the IF output at each corner and both temperature ends, with the LO at rest and no mismatch (`signoff sim signoff/ember_mixer.toml dac --corner tt,slow,fast`, run build/runs/datasheet/dac of 2026-12-21, circuit of commit d9f698d, extracted core).

![Trim DAC transfer](dac_transfer.png)

Gain compression at tt, the model against the transistors (`make compression`, 2026-12-21, circuit of commit 85b034c, extracted core). The model stays 0.09 dB to 0.21 dB under the transistors from -35 dBm to -5 dBm, and it compresses by 1 dB at -14.7 dBm, the transistors at -14.4 dBm.

![Gain compression](compression.png)

IF output of the chip bench at tt: the search, the hand-over and conversion in mission mode with RF at 28 GHz and -30 dBm from 66.5 ns (doc/plot_chip.py, from the chip run at tt of the CI run of commit d9f698d, extracted core).

![IF output of the chip bench at tt](chip_tt.png)

## Offset drift after trim

The trim holds its code, but the untrimmed offset grows with absolute temperature while the DAC step does not. The table gives the IF offset after a trim at 27 °C, with that code held at -20 °C and 85 °C, for the five fixed-seed mismatch samples (seeds 1 to 5) that signoff draws at tt. The code is the one that the two-pass search reaches with an offset-free comparator, taken from a DC sweep of all 64 codes at 27 °C, and each sample keeps its mismatch at every temperature. The LO is at rest, so these are DC offsets and the codes can differ from those found with the LO on.

| Sample (seed) | Code at 27 °C | Offset at code 32, 27 °C (mV) | After trim, -20 °C (mV) | After trim, 27 °C (mV) | After trim, 85 °C (mV) | Drift, -20 °C to 85 °C (mV) |
|---|---|---|---|---|---|---|
| 1 | 28 | +8.71 | -1.94 | -0.56 | +1.13 | +3.07 |
| 2 | 35 | -6.92 | +1.20 | -0.20 | -1.92 | -3.13 |
| 3 | 24 | +15.70 | -4.20 | -1.89 | +1.01 | +5.21 |
| 4 | 31 | +0.54 | -1.70 | -1.69 | -1.69 | +0.01 |
| 5 | 30 | +3.71 | -1.01 | -0.53 | +0.07 | +1.08 |

Run: `make drift` (benches/drift.sp through benches/datasheet_runs.py), 2026-12-21, circuit of commit d9f698d, extracted core, 15 runs (1,371 s in all) plus the five samples again at 27 °C, which gave the same offsets at every code. The drift from -20 °C to 85 °C is 0.33 to 0.45 times the offset at code 32 on the three samples with more than 5 mV, close to the (358 K - 253 K) / 300 K = 0.35 of an offset that is proportional to absolute temperature. The specification's 4 mV limit after trim therefore holds at the temperature of the trim only, and sample 3, with a 15.7 mV offset, leaves 4.2 mV at -20 °C. A part with the 40 mV offset of the widest of the 200 samples of `make mismatch` would move by about 14 mV over the temperature range. If your product needs a small offset over temperature, allow for this drift or trim at the operating temperature. The specification sets no limit on this drift.

## Layout

Only the core is drawn so far. It measures 47.45 um by 139.89 um, with a quad of 32 separate instances in rows that share their base busses, and every path sized for its current at fast, 85 °C under the kit's LEF current density (tests/test_layout_current.py). It passes the kit's DRC deck and LVS in signoff/ember_core.toml. The other blocks are still schematics, so the macro's outline and pin positions are not fixed yet.

![ember_core layout](core_layout.png)

## Trim logic

The search logic goes through the kit's stock OpenROAD flow (flow/run.sh) with the platform's slow and fast libraries timed together, a 5% derate and a 250 MHz clock. In the CI run of commit 930a3e8 it routed with no violation and a worst slack of 0.05 ns (setup, at dac, slow library) and 0.13 ns (hold, fast library).

| Figure | Value |
|---|---|
| cell area | 4,006 um2, 265 cells (31 flip-flops), fill cells not counted |
| die with its power ring | 142.9 um by 142.9 um |
| power at 250 MHz | 1.05 mW (slow library) to 1.62 mW (fast library) |

The power is the flow's estimate with its default switching activity and the clock running, so it applies during the search only. In mission mode the clock is stopped. The routed logic drives dac up to 0.98 ns after the clock at the slow library, against the 0.3 ns that the co-simulation assumes. At that delay the comparator's preamplifier settles a trial step to about 4% before the latch at the slow corner, which is listed as open in signoff/pending (dac_settling).

## Runs behind this datasheet

| Run | Date | Command | Netlist | CPU |
|---|---|---|---|---|
| electrical table, trim logic | 2026-12-21 | `bash .ci/run` in a clean clone at commit bc41077 | extracted core | 130 CPU-minutes in all |
| chip plot | 2026-12-21 | `bash .ci/run` in a clean clone at commit d9f698d, the same circuit | extracted core | part of that run |
| pin levels, supplies, gain against IF | 2026-12-21 | `make if-sweep` on the circuit of commit d9f698d | extracted core | 3 runs, 41 s to 48 s each |
| ports | 2026-12-21 | `make ports` on the circuit of commit d9f698d | extracted core | 3 runs, about 40 s each |
| DAC transfer | 2026-12-21 | `signoff sim signoff/ember_mixer.toml dac --corner tt,slow,fast` on the circuit of commit d9f698d | extracted core | 6 runs |
| compression | 2026-12-21 | `make compression` on the circuit of commit 85b034c | model against extracted core | 13 runs of 17 s to 24 s |
| linearity, LO drive, noise, mismatch | 2026-12-21 | the model and lo_drive benches, `make mismatch`, `make leak-mismatch` (Linearity, LO drive and noise) | model and extracted core | |
| conventional comparison | 2026-12-21 | `make conventional` on the circuit of commit d9f698d | schematics | 6 runs, 332 s in all |
| offset drift | 2026-12-21 | `make drift` on the circuit of commit d9f698d | extracted core | 20 runs, 1,710 s in all |

The plots are drawn by doc/plot_datasheet.py (`make datasheet-plots`) from these runs, and the electrical table is written by doc/datasheet_table.py.
