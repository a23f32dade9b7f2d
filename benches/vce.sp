ember_analog collector-emitter voltages
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* code 0 until 4 ns, then code 63
Vcode scode 0 pwl(0 0 4n 0 4.05n {vlogic})
Rd0 scode d0 50
Rd1 scode d1 50
Rd2 scode d2 50
Rd3 scode d3 50
Rd4 scode d4 50
Rd5 scode d5 50

* comparator clocked at 250 MHz
Vclk sclk 0 pulse(0 {vlogic} 1n 50p 50p 1.95n 4n)
Rclk sclk cclk 50
Xswap cswap logic_level level=0

Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-30 freq=28e9
Xlo lo_p lo_n diff_source dbm=0 freq=27e9
Xload if_p if_n if_load

* default sparse solver: with KLU the operating point failed at 85 C, 2.625 V with bcs resistors and wcs HBTs
.option method=trap reltol=1e-3 rshunt=1e9

* collector and emitter of every npn13G2; vce.py fails on a device whose nodes are not saved
.save v(if_n) v(if_p) v(iref) v(vcc) v(xdut.ifa_n) v(xdut.ifa_p) v(xdut.lob_n) v(xdut.lob_p) v(xdut.mix_n)
+ v(xdut.mix_p) v(xdut.vb_if) v(xdut.vb_mix) v(xdut.xbias.eif) v(xdut.xbias.etr) v(xdut.xbias.eb)
+ v(xdut.xbias.nlob) v(xdut.xbias.pfix) v(xdut.xbias.nb) v(xdut.xbias.pg)
+ v(xdut.xbias.x1) v(xdut.xbias.x2) v(xdut.xbias.pv) v(xdut.xbias.ev) v(xdut.xcmp.emit) v(xdut.xcmp.pren) v(xdut.xcmp.prep)
+ v(xdut.xcmp.ca) v(xdut.xcmp.cb) v(xdut.xcmp.vcas) v(xdut.xcmp.vcd)
+ v(xdut.xcore.xif_ep1) v(xdut.xcore.xif_ep2) v(xdut.xcore.xif_ep3) v(xdut.xcore.xif_ep4)
+ v(xdut.xcore.xif_en1) v(xdut.xcore.xif_en2) v(xdut.xcore.xif_en3) v(xdut.xcore.xif_en4) v(xdut.xcore.xif_et)
+ v(xdut.xcore.xif_tail) v(xdut.xcore.xmix_e1a) v(xdut.xcore.xmix_e1b) v(xdut.xcore.xmix_e1c)
+ v(xdut.xcore.xmix_e1d) v(xdut.xcore.xmix_e1e) v(xdut.xcore.xmix_e1f) v(xdut.xcore.xmix_e1g)
+ v(xdut.xcore.xmix_e1h) v(xdut.xcore.xmix_e2a) v(xdut.xcore.xmix_e2b) v(xdut.xcore.xmix_e2c)
+ v(xdut.xcore.xmix_e2d) v(xdut.xcore.xmix_e2e) v(xdut.xcore.xmix_e2f) v(xdut.xcore.xmix_e2g)
+ v(xdut.xcore.xmix_e2h) v(xdut.xcore.xmix_e3a) v(xdut.xcore.xmix_e3b) v(xdut.xcore.xmix_e3c)
+ v(xdut.xcore.xmix_e3d) v(xdut.xcore.xmix_e3e) v(xdut.xcore.xmix_e3f) v(xdut.xcore.xmix_e3g)
+ v(xdut.xcore.xmix_e3h) v(xdut.xcore.xmix_e4a) v(xdut.xcore.xmix_e4b) v(xdut.xcore.xmix_e4c)
+ v(xdut.xcore.xmix_e4d) v(xdut.xcore.xmix_e4e) v(xdut.xcore.xmix_e4f) v(xdut.xcore.xmix_e4g)
+ v(xdut.xcore.xmix_e4h) v(xdut.xcore.xmix_ea) v(xdut.xcore.xmix_eb) v(xdut.xcore.xmix_et)
+ v(xdut.xcore.xmix_tail) v(xdut.xlobuf.cn) v(xdut.xlobuf.cp) v(xdut.xlobuf.tail) v(xdut.xfol.sp)
+ v(xdut.xfol.sn)
.tran 2p 8n 0 2p
.control
run
* list every device with its nodes for the post script
listing e
set wr_singlescale
set wr_vecnames
linearize
wrdata vce.txt all
.endc
.end
