ember_mixer model block: IF stage and followers into the IF load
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

* mid code 32, comparator idle
Xcode d0 d1 d2 d3 d4 d5 cclk cswap mid_code

Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-300
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9
Xload if_p if_n if_load

* LO pair held switched, 0.4 V across its bases
Ihold xdut.xcore.xmix_lbn xdut.xcore.xmix_lbp dc 100u

* differential current into the mixer loads, in place of the quad's
Imix xdut.mix_n xdut.mix_p dc 0 ac 1

.option rshunt=1e9
.control
set wr_singlescale
set wr_vecnames

* check the LO pair's hold
op
let lo_hold = v(xdut.xcore.xmix_lbp) - v(xdut.xcore.xmix_lbn)
echo "chain_lo_hold_v = $&lo_hold"

* sweep the load current outward from the operating point
echo "progress: IF chain DC sweeps"
dc imix 0 3m 20u
let vmix = v(xdut.mix_p) - v(xdut.mix_n)
let vifa = v(xdut.ifa_p) - v(xdut.ifa_n)
let vout = v(if_p) - v(if_n)
wrdata if_up.txt vmix vifa vout
dc imix 0 -3m -20u
let vmix = v(xdut.mix_p) - v(xdut.mix_n)
let vifa = v(xdut.ifa_p) - v(xdut.ifa_n)
let vout = v(if_p) - v(if_n)
wrdata if_down.txt vmix vifa vout

* small-signal response of each stage
echo "progress: IF chain .ac"
ac dec 20 10meg 40g
let zmix = v(xdut.mix_p) - v(xdut.mix_n)
let zifa = v(xdut.ifa_p) - v(xdut.ifa_n)
let zout = v(if_p) - v(if_n)
let zmix_re = real(zmix)
let zmix_im = imag(zmix)
let zifa_re = real(zifa)
let zifa_im = imag(zifa)
let zout_re = real(zout)
let zout_im = imag(zout)
wrdata if_ac.txt zmix_re zmix_im zifa_re zifa_im zout_re zout_im
.endc
.end
