ember_core conversion gain with an ideal LO drive
.include $ROOT/benches/fixture.spice
* the project's bias and IF followers, simulated as schematics around the extracted core
.include $ROOT/cells/bias.spice
.include $ROOT/cells/if_follower.spice

* supplies and reference
Vcc vcc 0 {vdd}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

Xbias iref vb_mix lo_bias rf_bias lo_in_bias vb_if vg_fol vg_lo ref_dac ref_cmp vcc 0 bias
Xcore rf_p rf_n lo_p lo_n mix_p mix_n ifa_p ifa_n rf_bias lo_bias vb_mix vb_if vcc 0 ember_core
Xfol ifa_p ifa_n if_p if_n vg_fol vcc 0 if_follower
Xrf rf_p rf_n diff_source dbm=-30 freq=28e9
Xload if_p if_n if_load

* LO buffer followers: their level and swing at tt (1.49 V, 0.18 V peak a side at 27 GHz) behind
* 20 ohm, about the 1/gm of a 1.5 mA follower
Vlop slo_p 0 dc 1.49 sin(1.49 0.18 27e9)
Vlon slo_n 0 dc 1.49 sin(1.49 -0.18 27e9)
Rlop slo_p lo_p 20
Rlon slo_n lo_n 20

* trap with a 3 ps step: within 0.04 dB of gear at 1 ps on this deck at all three corners
.option method=trap reltol=1e-3 rshunt=1e9
.save v(if_p) v(if_n)
.tran 3p 5n 0 3p
.control
echo "core.sp: transient to 5 ns"
run
set wr_singlescale
set wr_vecnames
linearize v(if_p) v(if_n)
wrdata core.txt v(if_p) v(if_n)
.endc
.end
