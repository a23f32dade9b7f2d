ember_analog IF offset at every DAC code, for the drift after a trim
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* DAC code as one swept source, decoded into six bits, each through 50 ohm
* The half code added before floor() keeps a sweep value of 2.9999999 on code 3.
Vcode code 0 dc 32
Bs0 s0 0 V = {vlogic} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bs1 s1 0 V = {vlogic} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bs2 s2 0 V = {vlogic} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bs3 s3 0 V = {vlogic} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bs4 s4 0 V = {vlogic} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bs5 s5 0 V = {vlogic} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
R0 s0 d0 50
R1 s1 d1 50
R2 s2 d2 50
R3 s3 d3 50
R4 s4 d4 50
R5 s5 d5 50
Xclk cclk logic_level level=0
Xswap cswap logic_level level=0

* LO at rest, RF terminated
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-300
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9
Xload if_p if_n if_load

.option rshunt=1e9
.save v(code) v(if_p) v(if_n) i(Vcc)
.control
dc vcode 0 63 1
set wr_singlescale
set wr_vecnames
* the supply current shows that the PTAT loop in bias started
wrdata drift.txt v(if_p) v(if_n) i(Vcc)
.endc
.end
