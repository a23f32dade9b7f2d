bias PTAT loop start-up and step response

* supply ramp from 0 V, bench reference with it
Vcc vcc 0 dc {vdd} pwl(0 0 200n {vdd})
Iref 0 iref dc 50u pwl(0 0 200n 50u)

* loop kick: 5 uA, a tenth of the A side, into the A-side base node at 400 ns
Istep 0 xb.nb pulse(0 5u 400n 100p 100p 1 2)

Xb iref vb_mix lo_bias rf_bias lo_in_bias vb_if vg_fol vg_lo ref_dac ref_cmp vcc 0 bias
* DAC and comparator references into diodes like their own
XMdac ref_dac ref_dac 0 0 sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcmp ref_cmp ref_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.option method=gear reltol=1e-4 rshunt=1e9
.save v(xb.eb) v(vcc)

.control
* settled loop voltage at the full supply
echo "progress: operating point"
op
let settled = v(xb.eb)
set settled_value = "$&settled"
echo "loop_dvbe_v = $&settled"

* ramp the supply from 0 V with every node at 0 V
echo "progress: start-up from 0 V and step response"
tran 100p 700n uic
meas tran ramp_end find v(xb.eb) at=390n
let startup_error = abs(ramp_end / $settled_value - 1) * 100
echo "startup_error_pct = $&startup_error"

* overshoot of the loop voltage over its new level after the kick
meas tran before find v(xb.eb) at=399n
meas tran after avg v(xb.eb) from=650n to=700n
meas tran peak max v(xb.eb) from=400n to=700n
let step_size = abs(after - before)
let step_mv = step_size * 1000
let overshoot = (peak - after) / step_size * 100
echo "step_mv = $&step_mv"
echo "step_overshoot_pct = $&overshoot"
.endc
.end
