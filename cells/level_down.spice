* 2.5 V to 1.2 V level shifter
.subckt level_down in out vdd vcc gnd

* complement the input on vcc
XMinvp inb in vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ fast rise of inb, which sets the slower output edge
XMinvn inb in gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the PMOS

* pull down the core-device pair
* The thick-oxide pull-downs take the full 2.5 V gate drive and keep 2.5 V off the core gates. A thick-oxide inverter on vdd was 0.1 ns slower at slow, -20 C.
XMseta left in gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ four times the core PMOS it fights
XMsetb right inb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mirror of XMseta
XMloada left right vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small so the pull-down wins, enough for a 0.1 ns rise
XMloadb right left vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMloada

* restore the edge on core devices
XMoutp out left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a logic input of a few fF
XMoutn out left gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS

* wire estimates
Cwire_inb inb gnd 1f
Cwire_left left gnd 1f
Cwire_right right gnd 1f
Cwire_out out gnd 2f
.ends
