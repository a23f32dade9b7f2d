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
* A current source through the two 2 kohm base resistors adds nothing at DC but the offset.
Ihold xdut.xcore.xmix.lbn xdut.xcore.xmix.lbp dc 62.5u

.option rshunt=1e9
.control
op
let tail_vce = v(xdut.xcore.xmix.tail) - v(xdut.xcore.xmix.et)
let lo_on_vce = v(xdut.xcore.xmix.ea) - v(xdut.xcore.xmix.tail)
let lo_off_vce = v(xdut.xcore.xmix.eb) - v(xdut.xcore.xmix.tail)
let quad_vcb = v(xdut.mix_p) - v(rf_p)
let lo_vbc = v(xdut.xcore.xmix.lbp) - v(xdut.xcore.xmix.ea)
echo "tail_v = $&v(xdut.xcore.xmix.tail)"
echo "tail_vce_v = $&tail_vce"
echo "lo_on_vce_v = $&lo_on_vce"
echo "lo_off_vce_v = $&lo_off_vce"
echo "lo_on_vbc_v = $&lo_vbc"
echo "quad_vcb_v = $&quad_vcb"
.endc
.end
