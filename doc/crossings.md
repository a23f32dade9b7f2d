# Process crossings

A process crossing sets the MOS corner (tt, ss or ff) against the resistor, capacitor and HBT corners (bcs or wcs each), at 2.375 V or 2.625 V (logic supply 1.14 V or 1.26 V) and at -20 °C or 85 °C. Corner names read process, resistor, capacitor and HBT corner, supply and temperature (ss_rb_cw_hw_lv_hot is ss MOS, resistors bcs, capacitors wcs, HBTs wcs, 2.375 V, 85 °C). Every figure comes from the extracted core with the other blocks as schematics. The budget is the plan's, tighter than the specification's limits, and the IF level's budget of 1.2 V keeps the comparator's headroom.

## The re-budgeted chain

After the chain was re-budgeted for compression and offset, the ten crossings that hold the worst figures were run on 2026-12-21 on the circuit of commit 85b034c (hold resistances of commit 62129aa, which the crossing benches do not use). They were chosen from the full run below and from the new design's sensitivities: the resistor and capacitor corners that set the mixer-load pole, the HBT corner that sets the gain, and the supply and temperature that set the IF level. Every figure holds its budget. The comparator bench was not rerun, because the comparator, its level shifters and its reference did not change. Power is budgeted at tt only, and at ff_rb_cb_hb_hv_hot it is 69.6 mW.

Written by benches/crossings.py: `python3 benches/crossings.py --benches conversion,flatness,dac,vce,lo_peak,offset_dc --corners ss_rw_cw_hw_lv_hot,ss_rw_cb_hw_lv_hot,ss_rb_cb_hw_lv_hot,ss_rb_cw_hw_lv_hot,ss_rw_cb_hw_lv_cold,ff_rb_cb_hb_hv_cold,ff_rw_cb_hw_hv_cold,ff_rb_cb_hb_hv_hot,ss_rb_cb_hw_lv_cold,ff_rw_cb_hb_lv_hot -j 5 --out build/crossings_y`.

| Figure | Worst | Corner | Budget | Status |
|---|---|---|---|---|
| conversion.gain_db | 13.01 | ss_rb_cb_hw_lv_hot | at least 12.5 dB | met |
| conversion.power_mw | 69.55 | ff_rb_cb_hb_hv_hot | at most 60 mW (budget at tt only) | outside, not gated here |
| flatness.droop_db | 1.865 | ss_rw_cb_hw_lv_hot | at most 2 dB | met |
| dac.range_mv | 64.57 | ss_rb_cb_hw_lv_hot | at least 62 mV | met |
| dac.lsb_mv | 2.339 | ff_rb_cb_hb_hv_hot | at most 2.45 mV | met |
| dac.step_min_mv | 1.924 | ss_rw_cb_hw_lv_hot | above 0 mV (monotonic) | met |
| vce.vce_max_v | 1.409 | ff_rw_cb_hw_hv_cold | at most 1.45 V | met |
| lo_peak.tail_vce_v | 0.4207 | ss_rb_cb_hw_lv_cold | at least 0.3 V | met |
| lo_peak.lo_on_vce_v | 0.322 | ff_rw_cb_hb_lv_hot | at least 0.3 V | met |
| lo_peak.quad_vcb_v | 0.1092 | ff_rb_cb_hb_hv_cold | at least 0 V | met |
| offset_dc.if_level_v | 1.213 | ff_rw_cb_hb_lv_hot | at least 1.2 V (comparator headroom) | met |
| offset_dc.offset_dc_mv | 1.155 | ff_rb_cb_hb_hv_cold | reported | reported |

| Corner | conversion.gain_db | conversion.power_mw | flatness.droop_db | dac.range_mv | dac.lsb_mv | dac.step_min_mv | vce.vce_max_v | lo_peak.tail_vce_v | lo_peak.lo_on_vce_v | lo_peak.quad_vcb_v | offset_dc.if_level_v | offset_dc.offset_dc_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_rb_cb_hw_lv_cold | 13.36 | 43.45 | 1.419 | 65.25 | 2.119 | 2.035 | 1.298 | 0.4207 | 0.5721 | 0.1226 | 1.254 | 1.038 |
| ss_rb_cb_hw_lv_hot | 13.01 | 57.58 | 1.471 | 64.57 | 2.164 | 1.944 | 1.24 | 0.4245 | 0.4129 | 0.2022 | 1.229 | 1.026 |
| ss_rb_cw_hw_lv_hot | 13.03 | 57.6 | 1.472 | 64.57 | 2.164 | 1.944 | 1.24 | 0.4245 | 0.4129 | 0.2022 | 1.229 | 1.026 |
| ss_rw_cb_hw_lv_cold | 13.89 | 39.3 | 1.797 | 64.97 | 2.123 | 2.015 | 1.383 | 0.428 | 0.5469 | 0.1211 | 1.247 | 1.034 |
| ss_rw_cb_hw_lv_hot | 13.55 | 51.9 | 1.865 | 64.69 | 2.192 | 1.924 | 1.33 | 0.4335 | 0.3779 | 0.2008 | 1.218 | 1.027 |
| ss_rw_cw_hw_lv_hot | 13.56 | 51.91 | 1.865 | 64.69 | 2.192 | 1.924 | 1.33 | 0.4335 | 0.3779 | 0.2008 | 1.218 | 1.027 |
| ff_rb_cb_hb_hv_cold | 16.1 | 51.2 | 1.151 | 72.64 | 2.324 | 2.271 | 1.286 | 0.4501 | 0.7851 | 0.1092 | 1.504 | 1.155 |
| ff_rb_cb_hb_hv_hot | 16.02 | **69.55** | 1.197 | 72.53 | 2.339 | 2.268 | 1.245 | 0.512 | 0.5823 | 0.1418 | 1.466 | 1.15 |
| ff_rw_cb_hb_lv_hot | 16.3 | 54.68 | 1.513 | 71.19 | 2.319 | 2.204 | 1.278 | 0.5155 | 0.322 | 0.1267 | 1.213 | 1.129 |
| ff_rw_cb_hw_hv_cold | 14.01 | 45.07 | 1.828 | 66.77 | 2.141 | 2.085 | 1.409 | 0.4307 | 0.77 | 0.1429 | 1.491 | 1.061 |

## The 96 crossings of the earlier chain

All 96 crossings ran on 2026-12-20 on the circuit of commit d61e901, before the re-budget (`python3 benches/crossings.py -j 5 --out build/crossings`, with six corners repeated after the fixes in doc/failures.rst), and the ten worst were rerun on that day after the comparator and DAC reference changed. On that circuit the worst figures were 13.15 dB of gain (ss_rb_cb_hw_lv_hot), 1.47 dB of flatness, 62.6 mV of range (65.4 mV after the rerun), a largest step of 2.42 mV and a VCE of 1.409 V, each within its budget. Their tables are in this file's history. The full set was not rerun on the re-budgeted chain, because it costs about six CPU-hours.
