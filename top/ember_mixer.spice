* ember-mixer macro
.include $ROOT/top/ember_analog.spice
.include $ROOT/top/trim_logic.spice

.subckt ember_mixer rf_p rf_n lo_p lo_n if_p if_n iref clk rst_n trim_en code0 code1 code2 code3 code4 code5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 trim_done trim_sat vcc vdd gnd

* analog blocks and level shifters
Xanalog rf_p rf_n lo_p lo_n if_p if_n iref dac0 dac1 dac2 dac3 dac4 dac5 clk swap cmp vcc vdd gnd ember_analog

* trim search and mission-mode mux
Xlogic clk rst_n trim_en cmp code0 code1 code2 code3 code4 code5 dac0 dac1 dac2 dac3 dac4 dac5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 trim_done trim_sat swap trim_logic
.ends ember_mixer
