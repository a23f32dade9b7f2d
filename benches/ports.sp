ember_analog RF and LO port impedance and return loss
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
Xload if_p if_n if_load

* RF source, 100 ohm differential
* Vrf carries the AC drive and the lower tone, Vrf2 the upper one, each -30 dBm available.
.param rf_emf={sqrt(0.8*pow(10, -30/10))}
Vrf srp srx dc 0 ac 1 sin(0 {rf_emf} 28e9)
Vrf2 srx srn dc 0 sin(0 {rf_emf} 29e9)
Rrp srp crp 50
Rrn srn crn 50
Crp crp rf_p 10p
Crn crn rf_n 10p
Rrfhold srn 0 1g

* LO source, 100 ohm differential, 27 GHz at 0 dBm available
.param lo_emf={sqrt(0.8*pow(10, 0/10))}
Vlo slp sln dc 0 ac 0 sin(0 {lo_emf} 27e9)
Rlp slp clp 50
Rln sln cln 50
Clp clp lo_p 10p
Cln cln lo_n 10p
Rlohold sln 0 1g

* trapezoidal steps of at most 3 ps, as the conversion bench
.option method=trap reltol=1e-3 rshunt=1e9
.save v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(Vrf) i(Vlo)

.control
* RF port with the LO at rest, for comparison
* The RF port is read from the transients below with the LO running, because this reading differs from
* them by several ohms on the re-sized quad. The post script prints both.
echo "ports.sp: RF port, .ac at rest"
ac lin 3 27e9 29e9
let z = (v(rf_p) - v(rf_n)) / (-i(vrf))
let gamma = (z - 100) / (z + 100)
let z_re = real(z)
let z_im = imag(z)
let loss = -20 * log10(mag(gamma))
let index = 0
foreach ghz 27 28 29
  let re_value = z_re[index]
  let im_value = z_im[index]
  let loss_value = loss[index]
  echo "rf_{$ghz}ghz_re_ohm = $&re_value"
  echo "rf_{$ghz}ghz_im_ohm = $&im_value"
  echo "rf_{$ghz}ghz_return_loss_db = $&loss_value"
  let index = index + 1
end

* LO port with the LO and RF at rest
echo "ports.sp: LO port, .ac at rest"
alter vrf acmag = 0
alter vlo acmag = 1
ac lin 3 27e9 29e9
let z = (v(lo_p) - v(lo_n)) / (-i(vlo))
let gamma = (z - 100) / (z + 100)
let z_re = real(z)
let z_im = imag(z)
let loss = -20 * log10(mag(gamma))
let index = 0
foreach ghz 27 28 29
  let re_value = z_re[index]
  let im_value = z_im[index]
  let loss_value = loss[index]
  echo "lo_{$ghz}ghz_re_ohm = $&re_value"
  echo "lo_{$ghz}ghz_im_ohm = $&im_value"
  echo "lo_{$ghz}ghz_return_loss_db = $&loss_value"
  let index = index + 1
end

* both ports with the LO running at 27 GHz, RF tones at 28 and 29 GHz
echo "ports.sp: transient to 4.05 ns, LO at 27 GHz"
tran 3p 4.05n 0 3p
set wr_singlescale
set wr_vecnames
linearize v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vrf) i(vlo)
wrdata ports.txt v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vrf) i(vlo)

* RF port again with the LO at 26 GHz, RF tones at 27 and 28 GHz
* A 27 GHz tone beside the 27 GHz LO would fold onto itself, so it is read 1 GHz above this LO.
echo "ports.sp: transient to 4.05 ns, LO at 26 GHz"
let rf_emf = sqrt(0.8*10^(-30/10))
let lo_emf = sqrt(0.8)
alter @vrf[sin] = [ 0 $&rf_emf 27e9 ]
alter @vrf2[sin] = [ 0 $&rf_emf 28e9 ]
alter @vlo[sin] = [ 0 $&lo_emf 26e9 ]
tran 3p 4.05n 0 3p
linearize v(rf_p) v(rf_n) i(vrf)
wrdata ports_lo26.txt v(rf_p) v(rf_n) i(vrf)
.endc
.end
