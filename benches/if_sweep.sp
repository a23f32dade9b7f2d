ember_analog conversion gain against IF frequency
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* 100 ohm differential source of eight RF tones, DC blocked
* Every tone lies on a 250 MHz grid, so a 4 ns window holds whole periods of each IF tone
* and of the LO. The phases keep the summed envelope within 3.7 times one tone's peak,
* about that of one -35 dBm tone, so the chain stays as linear as at -30 dBm.
.subckt rf_comb p n params: dbm=-46
.param half={sqrt(0.8*pow(10, dbm/10))/2}
Vp1 sp1 0 dc 0 sin(0 {half} 27.25e9 0 0 225)
Vp2 sp2 sp1 dc 0 sin(0 {half} 27.5e9 0 0 0)
Vp3 sp3 sp2 dc 0 sin(0 {half} 28e9 0 0 90)
Vp4 sp4 sp3 dc 0 sin(0 {half} 28.5e9 0 0 180)
Vp5 sp5 sp4 dc 0 sin(0 {half} 29e9 0 0 0)
Vp6 sp6 sp5 dc 0 sin(0 {half} 30e9 0 0 315)
Vp7 sp7 sp6 dc 0 sin(0 {half} 31e9 0 0 0)
Vp8 sp sp7 dc 0 sin(0 {half} 32e9 0 0 90)
Vn1 sn1 0 dc 0 sin(0 {-half} 27.25e9 0 0 225)
Vn2 sn2 sn1 dc 0 sin(0 {-half} 27.5e9 0 0 0)
Vn3 sn3 sn2 dc 0 sin(0 {-half} 28e9 0 0 90)
Vn4 sn4 sn3 dc 0 sin(0 {-half} 28.5e9 0 0 180)
Vn5 sn5 sn4 dc 0 sin(0 {-half} 29e9 0 0 0)
Vn6 sn6 sn5 dc 0 sin(0 {-half} 30e9 0 0 315)
Vn7 sn7 sn6 dc 0 sin(0 {-half} 31e9 0 0 0)
Vn8 sn sn7 dc 0 sin(0 {-half} 32e9 0 0 90)
Rp sp cp 50
Rn sn cn 50
Cp cp p 10p
Cn cn n 10p
.ends rf_comb

* mid code 32, comparator idle
Xcode d0 d1 d2 d3 d4 d5 cclk cswap mid_code

* RF tones from 27.25 GHz to 32 GHz give IF tones from 0.25 GHz to 5 GHz
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n rf_comb dbm=-46
Xlo lo_p lo_n diff_source dbm=0 freq=27e9
Xload if_p if_n if_load

* trapezoidal steps of at most 3 ps, as in the conversion and flatness benches
* The stop time is a whole number of 3 ps print steps, so the linearized data reach 7 ns.
* default sparse solver: with KLU the operating point failed at 85 C, 2.625 V with bcs resistors
.option method=trap reltol=1e-3 rshunt=1e9
.save v(if_p) v(if_n) v(iref) v(rf_p) v(lo_p) v(vcc) v(vdd) i(Vcc) i(Vlogic)
.tran 3p 7.05n 0 3p
.control
run

* pin levels at the operating point, supplies while converting
meas tran iref_v find v(iref) at=0
meas tran rf_bias_v find v(rf_p) at=0
meas tran lo_bias_v find v(lo_p) at=0
let if_mid = (v(if_p) + v(if_n)) / 2
meas tran if_cm_v avg if_mid from=3n to=7n
let icc = -i(Vcc) * 1000
let idd = -i(Vlogic) * 1e6
meas tran icc_ma avg icc from=3n to=7n
meas tran idd_ua avg idd from=3n to=7n
let pcc_inst = -(v(vcc)*i(Vcc) + v(vdd)*i(Vlogic))*1000
meas tran power_mw avg pcc_inst from=3n to=7n

set wr_singlescale
set wr_vecnames
linearize v(if_p) v(if_n)
wrdata if_sweep.txt v(if_p) v(if_n)
.endc
.end
