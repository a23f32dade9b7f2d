* Bias generator
.subckt bias iref vb_mix lo_bias rf_bias lo_in_bias vb_if vg_fol vg_lo ref_dac ref_cmp vcc gnd

* reference diode and fixed mirrors
XQ0 iref iref gnd gnd npn13G2 Nx=1
* 50 uA into the fixed PMOS bank
XQ1 pfix iref gnd gnd npn13G2 Nx=1

* vcc-referenced levels
* 0.35 V keeps the quad's base-collector junction reverse biased under the 120 ohm loads
* The drop is PTAT like the load drop, so the margin holds from -20 C to 85 C.
XRrf vcc rf_bias gnd rppd w=1u l=13.27u b=0
XCrf vcc rf_bias cap_cmim w=10u l=10u
* 0.4 V keeps the off LO limiter device under 1.5 V VCE at the input peak
XRloin vcc lo_in_bias gnd rppd w=1u l=15.1u b=0
XCloin vcc lo_in_bias cap_cmim w=10u l=10u

* fixed PMOS bank, unit w=2u carries 25 uA
XMP0 pfix pfix vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 uA for the comparator
XMPcmp ref_cmp pfix vcc vcc sg13_hv_pmos w=0.8u l=1u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
* 50 uA for the LO buffer sinks
XMPlo vg_lo pfix vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LO pair base level: VBE plus 0.53 V, so the tail node sits near 0.5 V
* The 0.53 V is PTAT, so the tail keeps its VCE where the LO pair's VBE falls at 85 C.
XMPlob lo_bias pg vcc vcc sg13_hv_pmos w=6.9u l=1u ng=1 as=2.35p ad=2.35p ps=14.5u pd=14.5u $ 100 uA
XRlob lo_bias nlob gnd rppd w=1u l=20.2u b=0
XQlob nlob nlob gnd gnd npn13G2 Nx=1
XClob lo_bias gnd cap_cmim w=10u l=10u

* mixer tail reference, 312 uA over 750 ohm
XQtr vb_mix vb_mix etr gnd npn13G2 Nx=1
XRtr etr gnd gnd rppd w=2u l=5.5u b=0
XCvb vb_mix gnd cap_cmim w=10u l=10u

* LO buffer sink gate
XMNlo vg_lo vg_lo gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 100 uA sinks pull the RF and LO-input levels down from vcc, the RF one PTAT
* They sit 0.35 V and 0.4 V under vcc, so an npn13G2 here would see up to 2.3 V.
XMNrf rf_bias vg_fol gnd gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNloin lo_in_bias vg_lo gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PTAT loop, 58 uA from VT ln 8 over 960 ohm
* Every tail it feeds then runs on VT over rppd, so the quad's Gm R_L and the IF stage's resistor ratio
* hold over the resistor corner and temperature.
XQA1 nb nb gnd gnd npn13G2 Nx=1 $ four instances a side average the area draw
XQA2 nb nb gnd gnd npn13G2 Nx=1 $ as XQA1
XQA3 nb nb gnd gnd npn13G2 Nx=1 $ as XQA1
XQA4 nb nb gnd gnd npn13G2 Nx=1 $ as XQA1
XQB1 pg nb eb gnd npn13G2 Nx=8 $ eight times the density of the A side
XQB2 pg nb eb gnd npn13G2 Nx=8 $ as XQB1
XQB3 pg nb eb gnd npn13G2 Nx=8 $ as XQB1
XQB4 pg nb eb gnd npn13G2 Nx=8 $ as XQB1
XR1 eb gnd gnd rppd w=0.5u l=1.58u b=0 $ the mixer load's length, so both carry the same share of contact resistance
XMPA nb pg vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 58 uA
XMPB pg pg vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMPA
XCpg vcc pg cap_cmim w=10u l=10u $ slows the loop's PMOS gate against supply steps
* start the operating point in the running state
* Without it, gmin stepping at 85 C with bcs HBTs drove the reference diode's self-heating into a failed
* operating point.
.nodeset v(nb)=0.7 v(pg)=0.8 v(eb)=0.06

* start the loop
* With no loop current the sense node sits low and XMPS injects into the A side. Once the loop runs,
* XMPsen lifts the sense node to vcc and XMPS is off.
XMPsen sense pg vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 25 uA once running
XMNsen sense vcc gnd gnd sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 uA pull-down, lost to XMPsen
XMPS nb sense vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ kick current, off in operation

* PTAT outputs
* 312 uA into the mixer tail reference
XMPtr vb_mix pg vcc vcc sg13_hv_pmos w=21.7u l=1u ng=2 as=3.69p ad=7.38p ps=24.4u pd=48.8u
* 200 uA into the IF tail reference
XMPif vb_if pg vcc vcc sg13_hv_pmos w=13.9u l=1u ng=2 as=2.36p ad=4.73p ps=17.3u pd=34.6u
* 100 uA into the follower sink reference
XMPfol vg_fol pg vcc vcc sg13_hv_pmos w=6.94u l=1u ng=1 as=2.36p ad=2.36p ps=14.6u pd=14.6u

* DAC reference, a PTAT share and a VBE share, both over rppd
* The step at the IF output is I_dac R_L A_IF A_fol. A_IF and A_fol are resistor ratios and R_L tracks rppd, so
* I_dac must follow 1/rppd and stay flat with temperature, which a 28:72 mix of PTAT and VBE currents does.
* The mix also takes out the IF chain's own rise of about 1.3% from -20 C to 85 C.
XMPst x2 pg vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 29 uA through the diode stack
XQD2 x2 x2 x1 gnd npn13G2 Nx=1
XQD1 x1 x1 gnd gnd npn13G2 Nx=1
XQV pv x2 ev gnd npn13G2 Nx=1 $ two VBE less one across XR2
XR2 ev gnd gnd rppd w=0.5u l=54.2u b=0 $ 28 kohm, 27.6 uA
XMPV pv pv vcc vcc sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long, as XMPdv
* XMPdv is long because its drain moves from 0.6 V to 1.06 V under vcc between the slow and fast corners.
XMPdv ref_dac pv vcc vcc sg13_hv_pmos w=9u l=4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 17 uA of the VBE branch
XMPdp ref_dac pg vcc vcc sg13_hv_pmos w=0.45u l=1u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ 6.5 uA of PTAT current
XCpv vcc pv cap_cmim w=10u l=10u

* IF stage tail reference, 200 uA over 1.85 kohm
XQif vb_if vb_if eif gnd npn13G2 Nx=1
XRif eif gnd gnd rppd w=2u l=13.96u b=0
XCvbif vb_if gnd cap_cmim w=10u l=10u

* follower sink reference
XMNfol vg_fol vg_fol gnd gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire loads
Cw1 iref gnd 10f
Cw2 lo_bias gnd 10f
Cw3 vb_mix gnd 10f
Cw4 vb_if gnd 10f
Cw5 vg_fol gnd 10f
Cw6 vg_lo gnd 10f
.ends bias
