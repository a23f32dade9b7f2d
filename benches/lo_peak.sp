ember_analog DC headroom with the LO held at its peak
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

Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-300
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9
Xload if_p if_n if_load

* LO pair bases held 0.25 V either side of their level, the peak of a 0.5 V differential LO
* The source sits between the two bases, so their common mode stays at the base level.
Vhold xdut.xcore.xmix_lbp xdut.xcore.xmix_lbn dc 0.5

.option rshunt=1e9
.control
op
let tail_vce = v(xdut.xcore.xmix_tail) - v(xdut.xcore.xmix_et)
let lo_on_vce = v(xdut.xcore.xmix_ea) - v(xdut.xcore.xmix_tail)
let lo_off_vce = v(xdut.xcore.xmix_eb) - v(xdut.xcore.xmix_tail)
let quad_vcb = v(xdut.mix_p) - v(rf_p)
let lo_vbc = v(xdut.xcore.xmix_lbp) - v(xdut.xcore.xmix_ea)
* A probe name that misses the extracted core's nets creates a floating node: stop unless the
* held bases sit on the LO pair's base level.
let held_cm = abs((v(xdut.xcore.xmix_lbp) + v(xdut.xcore.xmix_lbn)) / 2 - v(xdut.lo_bias))
if held_cm gt 0.05
  echo "error: the LO pair is not held"
  quit 1
end
echo "tail_v = $&v(xdut.xcore.xmix_tail)"
echo "tail_vce_v = $&tail_vce"
echo "lo_on_vce_v = $&lo_on_vce"
echo "lo_off_vce_v = $&lo_off_vce"
echo "lo_on_vbc_v = $&lo_vbc"
echo "quad_vcb_v = $&quad_vcb"
.endc
.end
