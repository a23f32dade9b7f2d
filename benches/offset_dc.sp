ember_analog untrimmed DC offset
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* mid code 32, comparator idle
Xcode d0 d1 d2 d3 d4 d5 cclk cswap mid_code

* LO at rest, RF terminated
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-300
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9
Xload if_p if_n if_load

.option rshunt=1e9
.control
op
let offset = (v(if_p) - v(if_n)) * 1000
let magnitude = abs(offset)
echo "offset_signed_mv = $&offset"
echo "offset_dc_mv = $&magnitude"
let level = (v(if_p) + v(if_n)) / 2
echo "if_level_v = $&level"
.endc
.end
