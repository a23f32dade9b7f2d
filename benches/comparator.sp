comparator block testbench

* supplies
.param vcm = {2*vdd - 3.55}
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Vsense vcc vcc_comp 0
Iref vcc_comp ref 10u

* IF pins behind 50 ohm, with the decision steps on the p side
* The common mode follows the supply, 1.2 V at 2.375 V and 1.7 V at 2.625 V, as the IF pins do.
Vcm cm 0 {vcm}
Vdiff drive cm dc 0 ac 1 pwl(0 1m 4.5n 1m 4.55n -1m 8.5n -1m 8.55n 1m 12.5n 1m 12.55n -1m 16.5n -1m 16.55n 1m 20.5n 1m 20.55n -1m 24.5n -1m 24.55n 1m 28.5n 1m 28.55n -1m)
Rp drive inp 50
Rn cm inn 50

* logic clock and swap through the level shifters
Vclk clk_source 0 pulse({vlogic} 0 2.5n 50p 50p 1.95n 4n)
Rclk clk_source clk_logic 50
XLclk clk_logic clk clkb vdd vcc gnd level_up
Vswap swap_source 0 pwl(0 0 16.5n 0 16.55n {vlogic})
Rswap swap_source swap_logic 50
XLswap swap_logic swap swapb vdd vcc gnd level_up

* device under test, loaded by its level shifter
XC inp inn clk clkb swap swapb out vcc_comp gnd ref comparator
XLout out decision vdd vcc gnd level_down
Cdecision decision 0 5f

.option method=gear reltol=1e-4 rshunt=1e9

.control
* sweep the preamplifier at DC
echo "progress: DC sweep of the preamplifier"
dc Vdiff -1m 1m 1m
let vout = v(xc.prep) - v(xc.pren)
let gain = (vout[2] - vout[0]) / 2m
echo "preamp_gain = $&gain"
set gain_value = "$&gain"

* refer the output noise to the input
* The comparator is clocked and ngspice devices are silent in transient, so this is an estimate of the preamplifier's noise.
echo "progress: noise of the preamplifier"
noise v(xc.prep, xc.pren) Vdiff dec 20 1meg 30g
let noise_uv = onoise_total / $gain_value * 1e6
echo "noise_uv = $&noise_uv"

* read the bias at rest
echo "progress: operating point in reset"
op
let vce_rest_a = v(xc.ca) - v(xc.emit)
let vce_rest_b = v(xc.cb) - v(xc.emit)
let vce_rest_ca = v(xc.pren) - v(xc.ca)
let vce_rest_cb = v(xc.prep) - v(xc.cb)
compose vce_rest values $&vce_rest_a $&vce_rest_b $&vce_rest_ca $&vce_rest_cb
compose pair_rest values $&vce_rest_a $&vce_rest_b
let pair_rest_min = vecmin(pair_rest)
set pair_rest_value = "$&pair_rest_min"
echo "pair_vce_rest_v = $&pair_rest_min"
let vce_op = vecmax(vce_rest)
let vds_op = v(xc.emit)
let vdsat_op = @n.xc.xmtail.nsg13_hv_nmos[vdss]
set vce_op_value = "$&vce_op"
set vds_op_value = "$&vds_op"
echo "progress: preamplifier VCE $&vce_op V and tail VDS $&vds_op V at rest"
echo "tail_vdsat_v = $&vdsat_op"

* clock eight decisions
echo "progress: eight decisions, swap asserted from the fifth"
save v(vdd) v(clk_logic) v(decision) v(out) v(inp) v(inn) v(drive) v(cm) v(xc.prep) v(xc.pren) v(xc.emit) v(xc.ca) v(xc.cb) i(Vsense) v(clk)
tran 5p 35n
* find the worst bias while clocked
* pair and cascode of each side
let vce_a = v(xc.ca) - v(xc.emit)
let vce_b = v(xc.cb) - v(xc.emit)
let vce_ca = v(xc.pren) - v(xc.ca)
let vce_cb = v(xc.prep) - v(xc.cb)
let vce_top_a = vecmax(vce_a)
let vce_top_b = vecmax(vce_b)
let vce_top_ca = vecmax(vce_ca)
let vce_top_cb = vecmax(vce_cb)
compose vce_all values $vce_op_value $&vce_top_a $&vce_top_b $&vce_top_ca $&vce_top_cb
let vce_max = vecmax(vce_all)
let pair_low_a = vecmin(vce_a)
let pair_low_b = vecmin(vce_b)
compose pair_low values $pair_rest_value $&pair_low_a $&pair_low_b
let pair_vce_min = vecmin(pair_low)
echo "pair_vce_min_v = $&pair_vce_min"
echo "vce_max_v = $&vce_max"
let vds_tran = vecmin(v(xc.emit))
compose vds_all values $vds_op_value $&vds_tran
let tail_vds = vecmin(vds_all)
echo "tail_vds_v = $&tail_vds"
* average the supply current over four cycles
meas tran idd_avg avg i(Vsense) from=10.5n to=26.5n > /dev/null
let idd = idd_avg * 1000
echo "idd_ma = $&idd"

* take the kickback as the swing of the input error over one steady period
let input_error = (v(inp) - v(inn)) - (v(drive) - v(cm))
meas tran kick_high max input_error from=8.6n to=12.4n > /dev/null
meas tran kick_low min input_error from=8.6n to=12.4n > /dev/null
let kickback = (kick_high - kick_low) * 1000
echo "kickback_mv = $&kickback"

* time the slower decision edge from the logic clock's falling edge
let logic_half = 0.5 * v(vdd)[0]
meas tran delay_fall trig v(clk_logic) val=$&logic_half fall=2 targ v(decision) val=$&logic_half td=6.5n fall=1 > /dev/null
meas tran delay_rise trig v(clk_logic) val=$&logic_half fall=3 targ v(decision) val=$&logic_half td=10.5n rise=1 > /dev/null
compose delays values $&delay_fall $&delay_rise
let delay_ns = vecmax(delays) * 1e9
echo "decision_delay_ns = $&delay_ns"

* Read each decision where the logic reads it and again at the end of the next reset phase.
let expected = vector(8)
compose expected values 1 0 1 0 0 1 0 1
let wrong = 0
let k = 0
while k lt 8
  let t_read = 2.5n + 4n * k + 2.1n
  let t_late = 2.5n + 4n * k + 3.9n
  let d_read = -1
  let d_late = -1
  meas tran d_read find v(decision) at=$&t_read > /dev/null
  meas tran d_late find v(decision) at=$&t_late > /dev/null
  let bit_read = d_read gt logic_half
  let bit_late = d_late gt logic_half
  let bit_expected = expected[k]
  * A failed read keeps the -1 sentinel. A low decision can sit a few nanovolts below ground, so compare with -0.5.
  let missing = (d_read lt -0.5) + (d_late lt -0.5)
  let wrong = wrong + missing + (bit_read ne bit_expected) + (bit_late ne bit_expected)
  echo "progress: decision $&k read $&bit_read held $&bit_late expected $&bit_expected"
  let k = k + 1
end
let ok = wrong eq 0
echo "decisions_ok = $&ok"
.endc
.end
