ember_analog static noise with the LO pair held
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

* 100 ohm differential source with its AC drive between the two halves
Vrf srp srn dc 0 ac 1
Rrp srp crp 50
Rrn srn crn 50
Crp crp rf_p 10p
Crn crn rf_n 10p
Rhold srn 0 1g

* LO pair held switched: 100 uA through the two 2 kohm base resistors gives 0.4 V
* A current source is used because it adds no noise and does not load the bases.
Ihold xdut.xcore.xmix_lbn xdut.xcore.xmix_lbp dc 100u

Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9
Xload if_p if_n if_load

.noise v(if_p, if_n) Vrf lin 1 1e9 1e9
.option rshunt=1e9
.control
* check that the hold current reaches the LO pair
* The probes name nets of the extracted core. A name that misses creates a floating node and
* leaves the pair unheld, so the run stops unless the bases sit 0.3 V apart.
op
let held = v(xdut.xcore.xmix_lbp) - v(xdut.xcore.xmix_lbn)
echo "lo_hold_v = $&held"
if held lt 0.3
  echo "error: the LO pair is not held"
  quit 1
end
run
setplot noise1
* source noise at the typical corner's 27 C, the only corner of this row
let f_static = inoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * 100)
let nf_static = 10 * log10(f_static)
echo "nf_static_db = $&nf_static"
* output noise density at the IF pins, for the trim budget
let out_noise_nv = onoise_spectrum * 1e9
echo "out_noise_nv = $&out_noise_nv"

* take the RF pin voltage over the source EMF at 1 GHz, the divider of the static path
ac lin 1 1e9 1e9
let divider_static = mag(v(rf_p) - v(rf_n))
echo "divider_static = $&divider_static"
.endc
.end
