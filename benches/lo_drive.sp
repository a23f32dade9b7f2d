ember_analog conversion gain and switching factor against LO drive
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

* RF and LO as in the conversion bench, LO level set by alterparam
.param lo_dbm=0
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-30 freq=28e9
Xlo lo_p lo_n diff_source dbm={lo_dbm} freq=27e9
Xload if_p if_n if_load

* switching-factor fixtures, all idle while the gain is measured
* The DC step across the RF pins is about 8 mV and the LO pair hold 0.4 V. Each load hold is a
* conductance of v(hold_on) v(hold_gate) siemens to its source. The gate rises in a DC sweep, or in a
* ramp at the start of a transient, so every held solution grows from a converged one: held operating
* points solved from scratch failed at some corners, where gmin stepping drove the iref diode's
* self-heating to NaN.
Irf rf_n rf_p dc 0
Ihold xdut.xcore.xmix_lbn xdut.xcore.xmix_lbp dc 0
Vholdp holdp 0 dc 0
Vholdn holdn 0 dc 0
Von hold_on 0 dc 0
Vgate gate 0 dc 0
Vramp hold_gate gate dc 0 pwl(0 0 50p 10)
Bholdp xdut.mix_p holdp i = v(hold_on) * v(hold_gate) * (v(xdut.mix_p) - v(holdp))
Bholdn xdut.mix_n holdn i = v(hold_on) * v(hold_gate) * (v(xdut.mix_n) - v(holdn))

* trapezoidal steps of at most 3 ps, as the conversion bench
.option method=trap reltol=1e-3 rshunt=1e9
.save v(gate) v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.mix_p) v(xdut.mix_n) v(xdut.xcore.xmix_lbp) v(xdut.xcore.xmix_lbn) i(vholdp) i(vholdn)
.control
set wr_singlescale
set wr_vecnames

* find the mixer load level with the LO pair held
echo "progress: held operating points"
alter ihold dc = 100u
alter irf dc = 2u
op
let level = (v(xdut.mix_p) + v(xdut.mix_n)) / 2
let lo_hold = v(xdut.xcore.xmix_lbp) - v(xdut.xcore.xmix_lbn)
echo "mixing_level_v = $&level"
echo "mixing_lo_hold_v = $&lo_hold"
* A probe name that misses the extracted core's nets creates a floating node and leaves the pair unheld.
if lo_hold lt 0.3
  echo "error: the LO pair is not held"
  quit 1
end
set hold_level = "$&level"

* measure the held quad with and without the DC step, at the end of each gate sweep
alter vholdp dc = $hold_level
alter vholdn dc = $hold_level
alter von dc = 1
dc vgate 0 10 0.1
let last = length(v(gate)) - 1
let held_step = i(vholdn)[last] - i(vholdp)[last]
let held_vin = v(rf_p)[last] - v(rf_n)[last]
let held_level = v(xdut.mix_p)[last]
echo "held_step_a = $&held_step"
echo "held_vin_v = $&held_vin"
echo "held_level_v = $&held_level"
alter irf dc = 0
dc vgate 0 10 0.1
let last = length(v(gate)) - 1
let held_zero = i(vholdn)[last] - i(vholdp)[last]
echo "held_zero_a = $&held_zero"

foreach level -6 0 6
  * set the LO level, which restores the idle fixtures
  alterparam lo_dbm = $level
  reset
  * At +6 dBm and 85 C the LO buffer's limiting pair saturates, and the trapezoidal
  * 3 ps step stopped with 'timestep too small'. That level alone runs with 2 ps steps.
  if $level gt 3
    set maxstep = 2p
  else
    set maxstep = 3p
  end

  * convert with free loads
  echo "progress: LO $level dBm, conversion transient to 2.5 ns"
  tran 3p 2.5n 0 $maxstep
  linearize v(if_p) v(if_n)
  wrdata drive_conversion_{$level}.txt v(if_p) v(if_n)

  * switch the DC step into held loads
  alter vholdp dc = $hold_level
  alter vholdn dc = $hold_level
  alter von dc = 1
  alter irf dc = 2u
  echo "progress: LO $level dBm, held transient to 1.25 ns"
  tran 3p 1.25n 0 $maxstep
  let vin = v(rf_p) - v(rf_n)
  let iout = i(vholdn) - i(vholdp)
  let lo = v(xdut.xcore.xmix_lbp) - v(xdut.xcore.xmix_lbn)
  linearize vin iout lo
  wrdata drive_held_{$level}.txt vin iout lo
end
.endc
.end
