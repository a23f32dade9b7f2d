* Drawn core: mixer and first IF stage
* blocks, drawn together as one cell by layout/core.py
.include mixer_core.spice
.include if_stage.spice

.subckt ember_core rf_p rf_n lo_p lo_n mix_p mix_n ifa_p ifa_n rf_bias lo_bias vb_mix vb_if vcc gnd
Xmix mix_p mix_n rf_p rf_n lo_p lo_n rf_bias lo_bias vb_mix vcc gnd mixer_core
Xif mix_p mix_n ifa_p ifa_n vb_if vcc gnd if_stage
.ends ember_core
