ember_analog IF port impedance and kick response
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* mid code 32, comparator idle, RF and LO at rest
Xcode d0 d1 d2 d3 d4 d5 cclk cswap mid_code
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-300
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9

* IF pins unloaded but for their 150 fF, driven by a differential test current
* The cross-coupled pull-down is a positive-feedback loop, so the port must stay passive with no load:
* a negative real part at any frequency could oscillate with some board load.
Cp if_p 0 150f
Cn if_n 0 150f
Itest if_n if_p dc 0 ac 1 pulse(0 1m 1n 10p 10p 20p 10n)

.option rshunt=1e9
.control
* find the port's differential impedance
echo "progress: IF port impedance from 10 MHz to 100 GHz"
ac dec 40 10meg 100g
let zport = v(if_p) - v(if_n)
let resistance = real(zport)
let least = vecmin(resistance)
let at_dc = resistance[0]
echo "port_re_min_ohm = $&least"
echo "port_re_low_ohm = $&at_dc"

* kick the port and watch it settle
echo "progress: 20 ps kick of 1 mA into the unloaded port"
tran 1p 4n 0 2p
let vdiff = v(if_p) - v(if_n)
meas tran base avg vdiff from=0.5n to=0.95n
let swing = abs(vdiff - base)
meas tran peak max swing from=1n to=1.2n
meas tran late max swing from=2n to=4n
let ratio = late / peak * 100
echo "kick_late_pct = $&ratio"
.endc
.end
