# Process crossings

| Figure | Worst | Corner | Budget | Status |
|---|---|---|---|---|
| conversion.gain_db | 12.6 | ss_rb_cb_hw_lv_hot | at least 12.5 dB | met |

| Corner | conversion.gain_db | dac.lsb_mv |
|---|---|---|
| ss_rb_cb_hw_lv_hot | 12.6 | 2.3 |
| ff_rw_cw_hb_hv_cold | 13.4 | **2.47** |
| tt_rb_cb_hb_lv_cold | failed | 2.2 |
