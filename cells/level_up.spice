* 1.2 V to 2.5 V level shifter
.subckt level_up in out outb vdd vcc gnd

* invert the logic input on vdd
XMinp inb in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the 12u pull-down gate, twice the NMOS
XMinn inb in gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives only the clr pull-down gate

* pull down the cross-coupled pair
* The thick-oxide pull-downs see only 1.14 V of gate drive at slow, so they are twelve times the PMOS width to win the fight
* quickly. At six times, clr took 0.3 ns to fall at slow, 85 C and delayed the comparator clock.
XMset set in gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ out rises 0.3 ns after the logic edge into 40 fF at slow, 85 C
XMclr clr inb gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ mirror of XMset
XMsetp set clr vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, since wider slowed the edges at slow
XMclrp clr set vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMsetp

* buffer both outputs
XMoutp out set vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ rise under 150 ps into 10 fF at slow, -20 C
XMoutn out set gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fall under 150 ps into 10 fF at slow, -20 C
XMoutbp outb clr vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ as XMoutp
XMoutbn outb clr gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMoutn

* wire estimates
Cwire_inb inb gnd 1f
Cwire_set set gnd 2f
Cwire_clr clr gnd 2f
Cwire_out out gnd 3f
Cwire_outb outb gnd 3f
.ends
