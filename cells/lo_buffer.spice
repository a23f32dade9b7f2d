* LO limiting buffer
.subckt lo_buffer lo_p lo_n out_p out_n lo_in_bias vg_lo vcc gnd

* 2 x 50 ohm termination to the input level
XRtp lo_p lo_in_bias gnd rppd w=4u l=0.5u b=0
XRtn lo_n lo_in_bias gnd rppd w=4u l=0.5u b=0

* limiting pair, Nx=2 runs 1.5 mA per Nx at full switch
XQlp cn lo_p tail gnd npn13G2 Nx=2
XQln cp lo_n tail gnd npn13G2 Nx=2
* 150 ohm loads give 0.45 V per side at 3 mA
XRlp vcc cp gnd rppd w=4u l=2.04u b=0
XRln vcc cn gnd rppd w=4u l=2.04u b=0
* 3 mA tail, 60 times the 50 uA reference
XMNt tail vg_lo gnd gnd sg13_hv_nmos w=60u l=0.5u ng=6 as=10.2p ad=10.2p ps=72u pd=72u

* emitter followers into the LO pair coupling caps
XQfp vcc cp out_p gnd npn13G2 Nx=2
XQfn vcc cn out_n gnd npn13G2 Nx=2
* 1.5 mA sinks, 30 times the reference
XMNfp out_p vg_lo gnd gnd sg13_hv_nmos w=30u l=0.5u ng=3 as=5.1p ad=5.1p ps=36u pd=36u
XMNfn out_n vg_lo gnd gnd sg13_hv_nmos w=30u l=0.5u ng=3 as=5.1p ad=5.1p ps=36u pd=36u

* wire loads
Cw1 cp gnd 8f
Cw2 cn gnd 8f
Cw3 out_p gnd 10f
Cw4 out_n gnd 10f
Cw5 tail gnd 5f
.ends lo_buffer
