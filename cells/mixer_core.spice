* Swapped-port Gilbert mixer core
.subckt mixer_core mix_p mix_n rf_p rf_n lo_p lo_n rf_bias lo_bias vb_mix vcc gnd

* 126 ohm loads, 29 um2 each for their own mismatch
XRlp vcc mix_p gnd rppd w=8u l=3.61u b=0
XRln vcc mix_n gnd rppd w=8u l=3.61u b=0

* RF base bias, 2 kohm keeps the RF pins unloaded at 28 GHz
XRbp rf_bias rf_p gnd rppd w=0.5u l=3.58u b=0
XRbn rf_bias rf_n gnd rppd w=0.5u l=3.58u b=0

* RF quad, eight Nx=1 instances a device so that their area draws average
* 160 ohm an instance, 20 ohm a device, keeps the quad within 0.5 dB of linear at -15 dBm from the source
XQ1a mix_p rf_p e1a gnd npn13G2 Nx=1
XQ1b mix_p rf_p e1b gnd npn13G2 Nx=1
XQ1c mix_p rf_p e1c gnd npn13G2 Nx=1
XQ1d mix_p rf_p e1d gnd npn13G2 Nx=1
XQ1e mix_p rf_p e1e gnd npn13G2 Nx=1
XQ1f mix_p rf_p e1f gnd npn13G2 Nx=1
XQ1g mix_p rf_p e1g gnd npn13G2 Nx=1
XQ1h mix_p rf_p e1h gnd npn13G2 Nx=1
XR1a e1a ea gnd rppd w=2u l=0.96u b=0
XR1b e1b ea gnd rppd w=2u l=0.96u b=0
XR1c e1c ea gnd rppd w=2u l=0.96u b=0
XR1d e1d ea gnd rppd w=2u l=0.96u b=0
XR1e e1e ea gnd rppd w=2u l=0.96u b=0
XR1f e1f ea gnd rppd w=2u l=0.96u b=0
XR1g e1g ea gnd rppd w=2u l=0.96u b=0
XR1h e1h ea gnd rppd w=2u l=0.96u b=0
XQ2a mix_n rf_n e2a gnd npn13G2 Nx=1
XQ2b mix_n rf_n e2b gnd npn13G2 Nx=1
XQ2c mix_n rf_n e2c gnd npn13G2 Nx=1
XQ2d mix_n rf_n e2d gnd npn13G2 Nx=1
XQ2e mix_n rf_n e2e gnd npn13G2 Nx=1
XQ2f mix_n rf_n e2f gnd npn13G2 Nx=1
XQ2g mix_n rf_n e2g gnd npn13G2 Nx=1
XQ2h mix_n rf_n e2h gnd npn13G2 Nx=1
XR2a e2a ea gnd rppd w=2u l=0.96u b=0
XR2b e2b ea gnd rppd w=2u l=0.96u b=0
XR2c e2c ea gnd rppd w=2u l=0.96u b=0
XR2d e2d ea gnd rppd w=2u l=0.96u b=0
XR2e e2e ea gnd rppd w=2u l=0.96u b=0
XR2f e2f ea gnd rppd w=2u l=0.96u b=0
XR2g e2g ea gnd rppd w=2u l=0.96u b=0
XR2h e2h ea gnd rppd w=2u l=0.96u b=0
XQ3a mix_n rf_p e3a gnd npn13G2 Nx=1
XQ3b mix_n rf_p e3b gnd npn13G2 Nx=1
XQ3c mix_n rf_p e3c gnd npn13G2 Nx=1
XQ3d mix_n rf_p e3d gnd npn13G2 Nx=1
XQ3e mix_n rf_p e3e gnd npn13G2 Nx=1
XQ3f mix_n rf_p e3f gnd npn13G2 Nx=1
XQ3g mix_n rf_p e3g gnd npn13G2 Nx=1
XQ3h mix_n rf_p e3h gnd npn13G2 Nx=1
XR3a e3a eb gnd rppd w=2u l=0.96u b=0
XR3b e3b eb gnd rppd w=2u l=0.96u b=0
XR3c e3c eb gnd rppd w=2u l=0.96u b=0
XR3d e3d eb gnd rppd w=2u l=0.96u b=0
XR3e e3e eb gnd rppd w=2u l=0.96u b=0
XR3f e3f eb gnd rppd w=2u l=0.96u b=0
XR3g e3g eb gnd rppd w=2u l=0.96u b=0
XR3h e3h eb gnd rppd w=2u l=0.96u b=0
XQ4a mix_p rf_n e4a gnd npn13G2 Nx=1
XQ4b mix_p rf_n e4b gnd npn13G2 Nx=1
XQ4c mix_p rf_n e4c gnd npn13G2 Nx=1
XQ4d mix_p rf_n e4d gnd npn13G2 Nx=1
XQ4e mix_p rf_n e4e gnd npn13G2 Nx=1
XQ4f mix_p rf_n e4f gnd npn13G2 Nx=1
XQ4g mix_p rf_n e4g gnd npn13G2 Nx=1
XQ4h mix_p rf_n e4h gnd npn13G2 Nx=1
XR4a e4a eb gnd rppd w=2u l=0.96u b=0
XR4b e4b eb gnd rppd w=2u l=0.96u b=0
XR4c e4c eb gnd rppd w=2u l=0.96u b=0
XR4d e4d eb gnd rppd w=2u l=0.96u b=0
XR4e e4e eb gnd rppd w=2u l=0.96u b=0
XR4f e4f eb gnd rppd w=2u l=0.96u b=0
XR4g e4g eb gnd rppd w=2u l=0.96u b=0
XR4h e4h eb gnd rppd w=2u l=0.96u b=0

* LO coupling, 340 fF against about 50 fF of base
XClp lo_p lbp cap_cmim w=15u l=15u
XCln lo_n lbn cap_cmim w=15u l=15u
XRlbp lo_bias lbp gnd rppd w=0.5u l=3.58u b=0
XRlbn lo_bias lbn gnd rppd w=0.5u l=3.58u b=0

* LO pair, Nx=4 at 1.25 mA per Nx while it carries the whole tail
XQLp ea lbp tail gnd npn13G2 Nx=4
XQLn eb lbn tail gnd npn13G2 Nx=4

* 5 mA tail from the PTAT loop, 0.19 V of degeneration
XQT tail vb_mix et gnd npn13G2 Nx=4
XRT et gnd gnd rppd w=8u l=0.88u b=0

.ends mixer_core
