* ember-mixer analog blocks and level shifters
.subckt ember_analog rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd gnd

* bias
Xbias iref vb_mix lo_bias rf_bias lo_in_bias vb_if vg_fol vg_lo ref_dac ref_cmp vcc gnd bias

* LO path
Xlobuf lo_p lo_n lob_p lob_n lo_in_bias vg_lo vcc gnd lo_buffer

* core: mixer and first IF stage
Xcore rf_p rf_n lob_p lob_n mix_p mix_n ifa_p ifa_n rf_bias lo_bias vb_mix vb_if vcc gnd ember_core

* IF outputs
Xfol ifa_p ifa_n if_p if_n vg_fol vcc gnd if_follower

* offset DAC and its level shifters
Xup0 d0 h0 h0b vdd vcc gnd level_up
Xup1 d1 h1 h1b vdd vcc gnd level_up
Xup2 d2 h2 h2b vdd vcc gnd level_up
Xup3 d3 h3 h3b vdd vcc gnd level_up
Xup4 d4 h4 h4b vdd vcc gnd level_up
Xup5 d5 h5 h5b vdd vcc gnd level_up
Xdac mix_p mix_n h0 h0b h1 h1b h2 h2b h3 h3b h4 h4b h5 h5b vcc gnd ref_dac trim_dac

* comparator with its clock and swap shifters
Xupclk cclk hclk hclkb vdd vcc gnd level_up
Xupswap cswap hswap hswapb vdd vcc gnd level_up
Xcmp if_p if_n hclk hclkb hswap hswapb hcmp vcc gnd ref_cmp comparator
Xdown hcmp cmp vdd vcc gnd level_down
.ends ember_analog
