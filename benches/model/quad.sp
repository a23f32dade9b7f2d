ember_mixer model block: quad transfer with the LO pair held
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

* RF drive across the two 2 kohm base resistors
Irf rf_n rf_p dc 0

* LO pair held switched, 0.4 V across its bases
Ihold xdut.xcore.xmix_lbn xdut.xcore.xmix_lbp dc 100u

* hold the mixer loads at their own level
* The 1 Tohm resistors leave the nodes free for the first operating point. They are
* then cut to 0.3 ohm, so the hold sources take the quad's collector currents.
* At 1 mohm the held operating point failed to converge with the mixer tail at half current, and at 0.1 ohm
* at slow, -20 C, where gmin stepping drove the iref diode's self-heating to NaN. 0.3 ohm moves a held node
* by under 1 mV and loses 0.25% of the quad's current to the 126 ohm loads.
Vholdp holdp 0 dc 0
Vholdn holdn 0 dc 0
Rholdp holdp xdut.mix_p 1e12
Rholdn holdn xdut.mix_n 1e12

.option rshunt=1e9
.control
set wr_singlescale
set wr_vecnames

* find the load level
echo "progress: quad operating point"
op
let level = (v(xdut.mix_p) + v(xdut.mix_n)) / 2
let lo_hold = v(xdut.xcore.xmix_lbp) - v(xdut.xcore.xmix_lbn)
echo "quad_level_v = $&level"
echo "quad_lo_hold_v = $&lo_hold"
alter vholdp dc = $&level
alter vholdn dc = $&level
alter rholdp = 0.3
alter rholdn = 0.3

* sweep the RF input outward from the operating point
* A sweep that starts at a rail failed to converge with the mixer tail at half current.
echo "progress: quad DC sweeps"
dc irf 0 200u 2u
let vin = v(rf_p) - v(rf_n)
let iout = i(vholdn) - i(vholdp)
let held = v(xdut.mix_p)
wrdata quad_up.txt vin iout held
dc irf 0 -200u -2u
let vin = v(rf_p) - v(rf_n)
let iout = i(vholdn) - i(vholdp)
let held = v(xdut.mix_p)
wrdata quad_down.txt vin iout held
.endc
.end
