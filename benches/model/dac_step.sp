ember_mixer model block: trim DAC codes 0, 31, 32 and 63 at the IF pins
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* DAC bits through 50 ohm, bits 0 to 4 from one source
Vlow s0 0 dc 0
Vhigh s5 0 dc 0
R0 s0 d0 50
R1 s0 d1 50
R2 s0 d2 50
R3 s0 d3 50
R4 s0 d4 50
R5 s5 d5 50
Xclk cclk logic_level level=0
Xswap cswap logic_level level=0

* LO at rest, RF terminated
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-300
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9
Xload if_p if_n if_load

* Each code gets its own operating point. A 2 ns slot of a transient leaves a tail
* of a few tenths of a mV near the mid code, which the model must not take as a step.
.option rshunt=1e9
.control
echo "progress: DAC codes 0, 31, 32 and 63"
op
let level = v(if_p) - v(if_n)
let logic = v(vdd)
echo "code_0_v = $&level"
alter vlow dc = $&logic
op
let level = v(if_p) - v(if_n)
let logic = v(vdd)
echo "code_31_v = $&level"
alter vlow dc = 0
alter vhigh dc = $&logic
op
let level = v(if_p) - v(if_n)
let logic = v(vdd)
echo "code_32_v = $&level"
alter vlow dc = $&logic
op
let level = v(if_p) - v(if_n)
echo "code_63_v = $&level"
.endc
.end
