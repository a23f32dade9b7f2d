ember_mixer model block: comparator preamplifier band and noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and the 10 uA reference
.param vcm = {2*vdd - 3.55}
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref vcc ref 10u

* IF pins behind 50 ohm at the supply-tracking common mode
Vcm cm 0 {vcm}
Vdiff drive cm dc 0 ac 1
Rp drive inp 50
Rn cm inn 50

* latch in reset, where the preamplifier tracks its input
Vclk clk_logic 0 {vlogic}
XLclk clk_logic clk clkb vdd vcc 0 level_up
Vswap swap_logic 0 0
XLswap swap_logic swap swapb vdd vcc 0 level_up

XC inp inn clk clkb swap swapb out vcc 0 ref comparator
XLout out decision vdd vcc 0 level_down

.option rshunt=1e9
.control
* integrate the squared response for the noise bandwidth
echo "progress: preamplifier response"
ac lin 20000 1e6 20e9
let response = mag(v(xc.prep) - v(xc.pren))
let low = response[0]
let power = (response / low)^2
let area = integ(power)
let enbw = area[length(area) - 1]
echo "comparator_enbw_hz = $&enbw"
echo "comparator_gain = $&low"
set low_value = "$&low"

* refer the preamplifier's own noise to its input
echo "progress: preamplifier noise"
noise v(xc.prep, xc.pren) Vdiff dec 20 1meg 20g
setplot noise2
let own = onoise_total / $low_value
echo "comparator_noise_v = $&own"
.endc
.end
