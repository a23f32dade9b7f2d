# ember-mixer production test

Every ember-mixer leaves production with its IF offset trimmed. The macro holds an offset DAC at the mixer load, a clocked comparator at the IF output and a successive-approximation search (rtl/trim_sar.sv). You terminate the RF port, turn the LO on and clock the search. It sets the DAC code in 14 clock cycles. You then read the code, write it back on the code pins and release trim_en, so the part runs in mission mode with the code that you will program into the product. This procedure is the one that the trim and chip benches (benches/trim.sp, benches/chip.sp, with the tester model benches/tester.spice) run at every corner.

## Set-up

| Item | Setting |
|---|---|
| vcc | 2.5 V ±5% |
| vdd | 1.2 V ±5% |
| gnd | 0 V |
| iref | 50 uA forced into the pin (it sits at about 0.77 V at tt) |
| rf_p, rf_n | terminated in 100 ohm differential (50 ohm a pin to ground), AC coupled, because the pins are biased on chip |
| lo_p, lo_n | 27 GHz at 0 dBm available from a 100 ohm differential source, AC coupled |
| if_p, if_n | DC coupled into a 100 ohm resistor across the pins, with no DC path from either pin to ground or to another voltage. The benches also put 150 fF on each pin. |
| clk | 250 MHz, 0 V to vdd, from 50 ohm. Hold it low until the search starts. |
| rst_n, trim_en, code[5:0] | 0 V to vdd from 50 ohm |
| trim_code[5:0], trim_done, trim_sat | read against vdd / 2 |

The benches drive every logic input with 50 ps edges. A chip bench run at tt with 200 ps edges gave the same results. For the gain check you also need an RF source of 28 GHz at -30 dBm available from 100 ohm differential, switched onto the RF port in place of the termination.

## Sequence

Times are counted from t0, the first rising edge of clk with trim_en high. The table gives the times of the benches. From step 7 on, you can take as long as your tester needs at any step, because the found code is held while trim_en stays high and clk stays low.

| Step | Time | Action |
|---|---|---|
| 1 | | Apply vcc, vdd and iref, terminate the RF port and turn the LO on. Hold rst_n, trim_en and clk low, and set code[5:0] to 32. |
| 2 | t0 - 4 ns | Raise rst_n. While it was low, trim_code was reset to 32 and trim_done and trim_sat to 0. |
| 3 | t0 - 2 ns | Measure the offset before trim (code 32, see below). |
| 4 | t0 - 1.1 ns | Raise trim_en, at least 1 ns before the first rising edge. |
| 5 | t0 | Start clk at 250 MHz. The logic holds code 32 for one cycle, then runs pass A with the comparator straight and pass B with its inputs swapped, six decisions each. |
| 6 | t0 + 56 ns | On the 15th rising edge trim_code, trim_done and trim_sat are set. |
| 7 | t0 + 58 ns | Check trim_done and trim_sat, then stop clk low after this falling edge. |
| 8 | t0 + 58.5 ns | Read trim_code[5:0] and drive the same value on code[5:0]. |
| 9 | t0 + 59.6 ns | Release trim_en. The DAC now takes code[5:0], which equals the found code, so the IF does not step. |
| 10 | t0 + 60.5 ns | Measure the offset after trim, in mission mode. |
| 11 | t0 + 61.5 ns | Apply the RF tone and measure the conversion gain, from 1 ns after the tone starts. |

Write code[5:0] before you release trim_en. Released first, the DAC would take the old code[5:0] for as long as the write takes. Keep clk low from step 7 on, in mission mode too, so the comparator stops switching next to the IF output.

## Measurements

The offset is the mean of v(if_p) - v(if_n) across the 100 ohm load, taken over 1 ns (27 whole LO periods) in the benches. A longer average on the tester is equivalent. Its magnitude is judged.

The conversion gain is the IF power at 1 GHz in the 100 ohm load over the RF source's available power, with RF at 28 GHz and -30 dBm and LO at 27 GHz and 0 dBm. The benches take the 1 GHz tone over a 2 ns window that starts 1 ns after the RF is applied.

## Pass and fail

| Check | Pass | On a fail |
|---|---|---|
| trim_done at step 7 | high | reject |
| trim_sat at step 7 | low | reject, no retry |
| offset after trim, step 10 | at most 4 mV | repeat steps 1 to 10 once, then reject |
| conversion gain, step 11 (where the RF source is fitted) | at least 12 dB | reject |

trim_sat rises only when both passes of the search end at the same rail (code 0 or 63), which means that the untrimmed offset lies at or beyond the end of the DAC's range. A second search would end at the same rail, so the part is not retried. A retry starts again from step 1 with rst_n low, which clears trim_done and trim_sat and starts a new search.

## Log

For every part, log:

| Field | Unit |
|---|---|
| offset before trim, with its sign | mV |
| trim_code (0 to 63) | |
| trim_done and trim_sat | |
| offset after trim, with its sign | mV |
| retries (0 or 1) | |
| conversion gain, where measured | dB |
| result and the check that failed | |

The code in the log is the one that the product must drive on code[5:0] in mission mode.
