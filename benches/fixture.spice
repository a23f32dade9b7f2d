* Bench fixtures

* 100 ohm differential source, two tones, DC blocked
.subckt diff_source p n params: dbm=-30 freq=28e9 dbm2=-300 freq2=31e9 delay=0
.param half={sqrt(0.8*pow(10, dbm/10))/2}
.param half2={sqrt(0.8*pow(10, dbm2/10))/2}
Vp1 sp1 0 dc 0 sin(0 {half} {freq} {delay})
Vp2 sp sp1 dc 0 sin(0 {half2} {freq2} {delay})
Vn1 sn1 0 dc 0 sin(0 {-half} {freq} {delay})
Vn2 sn sn1 dc 0 sin(0 {-half2} {freq2} {delay})
Rp sp cp 50
Rn sn cn 50
Cp cp p 10p
Cn cn n 10p
.ends diff_source

* IF load, 100 ohm differential and 150 fF a pin
.subckt if_load p n
Rload p n 100
Cp p 0 150f
Cn n 0 150f
.ends if_load

* static logic input through 50 ohm
.subckt logic_level pin params: level=0
Vs s 0 {level*vlogic}
Rs s pin 50
.ends logic_level

* mid code 32 on the DAC bits, comparator clock and swap low
.subckt mid_code d0 d1 d2 d3 d4 d5 cclk cswap
Xd0 d0 logic_level level=0
Xd1 d1 logic_level level=0
Xd2 d2 logic_level level=0
Xd3 d3 logic_level level=0
Xd4 d4 logic_level level=0
Xd5 d5 logic_level level=1
Xclk cclk logic_level level=0
Xswap cswap logic_level level=0
.ends mid_code
