# Process crossings

| Corner | conversion.gain_db | dac.lsb_mv |
|---|---|---|
| ss_rb_cb_hw_lv_hot | 13.4 | **2.47** |
| ff_rw_cw_hb_hv_cold | 12.6 | 2.3 |
| tt_rb_cb_hb_lv_cold | failed | 2.2 |
