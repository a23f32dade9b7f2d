* Production tester model

* clock, reset and search enable through 50 ohm with 50 ps edges
* The clock stops low after the search, as the tester procedure requires. trim_done rises 0.3 ns after
* the edge at 61 ns and the clock falls at 63 ns, so the hand-over follows that fall at once.
.subckt tester clk rst_n trim_en code0 code1 code2 code3 code4 code5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 params: clk_stop=63.2n write=63.5n release=64.6n
Vpulse pulse 0 pulse(0 1 5n 50p 50p 1.95n 4n)
Bclk sclk 0 V = vlogic * v(pulse) * (time < clk_stop ? 1 : 0)
Rclk sclk clk 50
Vrst srst 0 pwl(0 0 1n 0 1.05n {vlogic})
Rrst srst rst_n 50
* trim_en rises 1.1 ns before the first rising edge, for the search registers' recovery time at the slow library
Ven sen 0 pwl(0 0 3.85n 0 3.9n {vlogic} {release} {vlogic} {release+50p} 0)
Ren sen trim_en 50

* read trim_code and write it to code[5:0]; code starts at the mid code 32
Aread [trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5] [r0 r1 r2 r3 r4 r5] tester_in
Vstrobe sstrobe 0 pwl(0 0 {write} 0 {write+50p} {vlogic} {write+1n} {vlogic} {write+1.05n} 0)
Astrobe [sstrobe] [strobe] tester_in
Aw0 r0 strobe null null w0 null latch_low
Aw1 r1 strobe null null w1 null latch_low
Aw2 r2 strobe null null w2 null latch_low
Aw3 r3 strobe null null w3 null latch_low
Aw4 r4 strobe null null w4 null latch_low
Aw5 r5 strobe null null w5 null latch_high
Adrive [w0 w1 w2 w3 w4 w5] [s0 s1 s2 s3 s4 s5] tester_out
R0 s0 code0 50
R1 s1 code1 50
R2 s2 code2 50
R3 s3 code3 50
R4 s4 code4 50
R5 s5 code5 50

.model tester_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=50p fall_delay=50p
.model tester_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p
.model latch_low d_dlatch ic=0 data_delay=50p enable_delay=50p rise_delay=50p fall_delay=50p
.model latch_high d_dlatch ic=1 data_delay=50p enable_delay=50p rise_delay=50p fall_delay=50p
.ends tester
