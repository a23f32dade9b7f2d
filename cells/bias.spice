* Bias generator
.subckt bias iref vb_mix lo_bias rf_bias lo_in_bias vb_if vg_fol vg_lo ref_dac ref_cmp vcc gnd

* reference diode and fixed mirrors
XQ0 iref iref gnd gnd npn13G2 Nx=1
* 50 uA into the fixed PMOS bank
XQ1 pfix iref gnd gnd npn13G2 Nx=1

* vcc-referenced levels
* 0.3 V keeps the quad's base-collector junction reverse biased under the 120 ohm loads
XRrf vcc rf_bias gnd rppd w=1u l=11.3u b=0
XCrf vcc rf_bias cap_cmim w=10u l=10u
* 0.4 V keeps the off LO limiter device under 1.5 V VCE at the input peak
XRloin vcc lo_in_bias gnd rppd w=1u l=15.1u b=0
XCloin vcc lo_in_bias cap_cmim w=10u l=10u

* fixed PMOS bank, unit w=2u carries 25 uA
XMP0 pfix pfix vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 23.7 uA, four DAC units of 5.9 uA for a 2.2 mV step
XMPdac ref_dac pfix vcc vcc sg13_hv_pmos w=1.9u l=1u ng=1 as=0.65p ad=0.65p ps=4.48u pd=4.48u
* 10 uA for the comparator
XMPcmp ref_cmp pfix vcc vcc sg13_hv_pmos w=0.8u l=1u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
* 100 uA for the LO pair base level
XMPlob lo_bias pfix vcc vcc sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* 250 uA for the mixer tail reference
XMPtr vb_mix pfix vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=6.8p ps=22.7u pd=45.4u
* 50 uA for the LO buffer sinks
XMPlo vg_lo pfix vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LO pair base level: VBE plus 0.61 V, so the tail node sits near 0.55 V
XRlob lo_bias nlob gnd rppd w=1u l=23.2u b=0
XQlob nlob nlob gnd gnd npn13G2 Nx=1
XClob lo_bias gnd cap_cmim w=10u l=10u

* mixer tail reference, 250 uA over 750 ohm
XQtr vb_mix vb_mix etr gnd npn13G2 Nx=1
XRtr etr gnd gnd rppd w=2u l=5.5u b=0
XCvb vb_mix gnd cap_cmim w=10u l=10u

* LO buffer sink gate
XMNlo vg_lo vg_lo gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 100 uA sinks pull the RF and LO-input levels down from vcc
* They sit 0.3 V and 0.5 V under vcc, so an npn13G2 here would see up to 2.3 V.
XMNrf rf_bias vg_lo gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNloin lo_in_bias vg_lo gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Widlar cell, 100 uA from VBE difference over 359 ohm
XQw pw iref ew gnd npn13G2 Nx=8
XRw ew gnd gnd rppd w=2u l=2.49u b=0
XMPw0 pw pw vcc vcc sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* 200 uA into the IF tail reference
XMPif vb_if pw vcc vcc sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=5.44p ps=19.4u pd=38.7u
* 100 uA into the follower sink reference
XMPfol vg_fol pw vcc vcc sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* IF stage tail reference, 200 uA over 1.85 kohm
XQif vb_if vb_if eif gnd npn13G2 Nx=1
XRif eif gnd gnd rppd w=2u l=13.96u b=0
XCvbif vb_if gnd cap_cmim w=10u l=10u

* follower sink reference
XMNfol vg_fol vg_fol gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
Cw1 iref gnd 10f
Cw2 lo_bias gnd 10f
Cw3 vb_mix gnd 10f
Cw4 vb_if gnd 10f
Cw5 vg_fol gnd 10f
Cw6 vg_lo gnd 10f
.ends bias
