ember_analog IF flatness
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

* RF tones at 27.5 GHz and 31 GHz give IF tones at 0.5 GHz and 4 GHz
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-40 freq=27.5e9 dbm2=-40 freq2=31e9
Xlo lo_p lo_n diff_source dbm=0 freq=27e9
Xload if_p if_n if_load

* trapezoidal steps of at most 3 ps, checked against gear, reltol 1e-4 and 1 ps
* default sparse solver: with KLU the operating point failed at 85 C, 2.625 V with bcs resistors
.option method=trap reltol=1e-3 rshunt=1e9
.save v(if_p) v(if_n)
.tran 3p 5n 0 3p
.control
run
set wr_singlescale
set wr_vecnames
linearize v(if_p) v(if_n)
wrdata flatness.txt v(if_p) v(if_n)
.endc
.end
