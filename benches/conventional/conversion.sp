Swapped and conventional Gilbert cores, conversion gain side by side
.include $ROOT/top/ember_analog.spice
.include $ROOT/benches/fixture.spice
* The conventional core places if_stage itself. On the schematic signoff's copy comes first and
* ngspice ignores this one with a redefinition warning.
.include $ROOT/cells/if_stage.spice
.include $ROOT/build/conventional_core/conventional_core.spice

* RF in GHz with the LO 1 GHz below, and the common-emitter capacitance in fF
.param rf_ghz=28
.param cp_ff=0

* supplies, one for each circuit
Vcc vcc 0 {vdd}
Vccc cvcc 0 {vdd}
Vlogic vdd 0 {vlogic}

* swapped core, the product
* Both circuits run in one transient, so their gains come from the same time points.
Iref 0 iref 50u
Xcode d0 d1 d2 d3 d4 d5 cclk cswap mid_code
Xdut rf_p rf_n lo_p lo_n if_p if_n iref d0 d1 d2 d3 d4 d5 cclk cswap cmp vcc vdd 0 ember_analog
Xrf rf_p rf_n diff_source dbm=-30 freq={rf_ghz*1e9}
Xlo lo_p lo_n diff_source dbm=0 freq={(rf_ghz-1)*1e9}
Xload if_p if_n if_load
* these name the schematic's quad emitter nodes; the control block stops if they miss
Cpa xdut.xcore.xmix.ea 0 {cp_ff*1e-15}
Cpb xdut.xcore.xmix.eb 0 {cp_ff*1e-15}

* conventional core
Irefc 0 ciref 50u
Xcodec cd0 cd1 cd2 cd3 cd4 cd5 ccclk ccswap mid_code
Xconv crf_p crf_n clo_p clo_n cif_p cif_n ciref cd0 cd1 cd2 cd3 cd4 cd5 ccclk ccswap ccmp cvcc vdd 0 conventional_analog cp={cp_ff*1e-15}
Xrfc crf_p crf_n diff_source dbm=-30 freq={rf_ghz*1e9}
Xloc clo_p clo_n diff_source dbm=0 freq={(rf_ghz-1)*1e9}
Xloadc cif_p cif_n if_load

* start both reference diodes near their VBE; from 0 V the self-heating term goes NaN at some corners
.nodeset v(iref)=0.78 v(ciref)=0.78

* trapezoidal steps of at most 2.5 ps, ten a period of the 39 GHz LO
.option method=trap reltol=1e-3 rshunt=1e9
.save v(if_p) v(if_n) v(cif_p) v(cif_n) v(vcc) v(cvcc) i(Vcc) i(Vccc)
.save v(xdut.xcore.xmix.ea) v(xdut.xcore.xmix.tail) v(xdut.xcore.xmix.et)
.save v(xconv.xcore.tail) v(xconv.xcore.et)
.tran 2.5p 5.05n 0 2.5p
.control
echo "conversion.sp: transient to 5.05 ns, both cores"
run

* stop unless the capacitance reached the swapped core's quad emitters
let emitter_start = v(xdut.xcore.xmix.ea)[0]
if emitter_start lt 0.5
  echo "error: no quad emitter node xdut.xcore.xmix.ea; run this bench with --schematic"
  quit 1
end

* power of each circuit from its own analog supply
let swapped_pcc = -v(vcc)*i(Vcc)*1000
let conventional_pcc = -v(cvcc)*i(Vccc)*1000
meas tran swapped_power_mw avg swapped_pcc from=3n to=5n
meas tran conventional_power_mw avg conventional_pcc from=3n to=5n

* tail headroom of each core
let swapped_vce = v(xdut.xcore.xmix.tail) - v(xdut.xcore.xmix.et)
let conventional_vce = v(xconv.xcore.tail) - v(xconv.xcore.et)
meas tran swapped_tail_vce_v min swapped_vce from=3n to=5n
meas tran conventional_tail_vce_v min conventional_vce from=3n to=5n

* tail current of the conventional core against the swapped one, from the drop on their equal tail resistors
meas tran swapped_tail_drop avg v(xdut.xcore.xmix.et) from=3n to=5n
meas tran conventional_tail_drop avg v(xconv.xcore.et) from=3n to=5n
let tail_ratio = conventional_tail_drop / swapped_tail_drop
echo "tail_current_ratio = $&tail_ratio"

set wr_singlescale
set wr_vecnames
linearize v(if_p) v(if_n) v(cif_p) v(cif_n)
wrdata conversion.txt v(if_p) v(if_n) v(cif_p) v(cif_n)
.endc
.end
