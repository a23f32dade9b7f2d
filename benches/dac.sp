ember_analog trim DAC transfer
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* count codes 0 to 63, one every 2 ns, each bit through 50 ohm with 50 ps edges
.param slot=2n
Vd0 s0 0 pulse(0 {vlogic} {slot} 50p 50p {slot-50p} {2*slot})
Vd1 s1 0 pulse(0 {vlogic} {2*slot} 50p 50p {2*slot-50p} {4*slot})
Vd2 s2 0 pulse(0 {vlogic} {4*slot} 50p 50p {4*slot-50p} {8*slot})
Vd3 s3 0 pulse(0 {vlogic} {8*slot} 50p 50p {8*slot-50p} {16*slot})
Vd4 s4 0 pulse(0 {vlogic} {16*slot} 50p 50p {16*slot-50p} {32*slot})
Vd5 s5 0 pulse(0 {vlogic} {32*slot} 50p 50p {32*slot-50p} {64*slot})
R0 s0 d0 50
R1 s1 d1 50
R2 s2 d2 50
R3 s3 d3 50
R4 s4 d4 50
R5 s5 d5 50
Xclk cclk logic_level level=0
Xswap cswap logic_level level=0

* LO at rest, RF terminated
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-300
Xlo lo_p lo_n diff_source dbm=-300 freq=27e9
Xload if_p if_n if_load

* default sparse solver: with KLU the operating point failed at 85 C, 2.625 V with bcs resistors and wcs HBTs
.option method=gear reltol=1e-3 rshunt=1e9
.save v(if_p) v(if_n)
.tran 10p 128n 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(if_p) v(if_n)
.endc
.end
