comparator input offset at DC
* Each run is one fixed-seed mismatch sample; the row takes the sigma over the samples.

* supplies
.param vcm = {2*vdd - 3.55}
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref vcc ref 10u

* IF pins behind 50 ohm at the supply-tracking common mode
Vcm cm 0 {vcm}
Vdiff drive cm dc 0
Rp drive inp 50
Rn cm inn 50

* latch in reset, inputs straight
Vclk clk_logic 0 0
XLclk clk_logic clk clkb vdd vcc gnd level_up
Vswap swap_logic 0 0
XLswap swap_logic swap swapb vdd vcc gnd level_up

XC inp inn clk clkb swap swapb out vcc gnd ref comparator
XLout out decision vdd vcc gnd level_down
Cdecision decision 0 5f

.option rshunt=1e9

.control
* find the input that balances the preamplifier outputs
dc Vdiff -2m 2m 1m
let vout = v(xc.prep) - v(xc.pren)
let gain = (vout[3] - vout[1]) / 2m
let offset = -vout[2] / gain * 1000
echo "offset_signed_mv = $&offset"
.endc
.end
