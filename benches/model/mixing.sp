ember_mixer model block: mixing with the loads held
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

* RF and LO as in the conversion bench
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-30 freq=28e9
Xlo lo_p lo_n diff_source dbm=0 freq=27e9
Xload if_p if_n if_load

* small DC step across the RF base resistors, about 8 mV
* The quad's current at 27 GHz then traces the switching waveform, apart from the 1 GHz product of the RF tone.
Irf rf_n rf_p dc 2u

* LO pair held switched for the reference operating point only
Ihold xdut.xcore.xmix_lbn xdut.xcore.xmix_lbp dc 100u

* hold the mixer loads at their own level
* Each hold is a conductance of v(hold_gate) siemens from a load to its source. The gate is 0 for the
* first operating point and then rises in a DC sweep, or in a ramp at the start of the transient, so
* every held solution grows from a converged one. Held operating points solved from scratch failed at
* some corners and hold resistances, where gmin stepping drove the iref diode's self-heating to NaN.
Vholdp holdp 0 dc 0
Vholdn holdn 0 dc 0
Vgate gate 0 dc 0
Vramp hold_gate gate dc 0 pwl(0 0 50p 10)
Bholdp xdut.mix_p holdp i = v(hold_gate) * (v(xdut.mix_p) - v(holdp))
Bholdn xdut.mix_n holdn i = v(hold_gate) * (v(xdut.mix_n) - v(holdn))

* trapezoidal steps of at most 3 ps, as the conversion bench
.option method=trap reltol=1e-3 rshunt=1e9
.control
set wr_singlescale
set wr_vecnames

* find the load level
echo "progress: mixing operating point"
op
let level = (v(xdut.mix_p) + v(xdut.mix_n)) / 2
echo "mixing_level_v = $&level"
alter vholdp dc = $&level
alter vholdn dc = $&level

* measure the held quad with and without the DC step, at the end of each gate sweep
dc vgate 0 10 0.1
let last = length(v(gate)) - 1
let held_step = i(vholdn)[last] - i(vholdp)[last]
let held_vin = v(rf_p)[last] - v(rf_n)[last]
let held_level = v(xdut.mix_p)[last]
let lo_hold = v(xdut.xcore.xmix_lbp)[last] - v(xdut.xcore.xmix_lbn)[last]
echo "mixing_lo_hold_v = $&lo_hold"
echo "held_step_a = $&held_step"
echo "held_vin_v = $&held_vin"
echo "held_level_v = $&held_level"
alter irf dc = 0
dc vgate 0 10 0.1
let last = length(v(gate)) - 1
let held_zero = i(vholdn)[last] - i(vholdp)[last]
echo "held_zero_a = $&held_zero"

* release the LO pair and run the LO
alter irf dc = 2u
alter ihold dc = 0
echo "progress: mixing transient to 3 ns"
tran 3p 3n 0 3p
let vin = v(rf_p) - v(rf_n)
let iout = i(vholdn) - i(vholdp)
let lo = v(xdut.xcore.xmix_lbp) - v(xdut.xcore.xmix_lbn)
linearize vin iout lo
wrdata mixing.txt vin iout lo
.endc
.end
