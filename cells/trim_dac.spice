* Trim DAC, 6 bits

.subckt trim_dac mix_p mix_n b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b vcc gnd ref

* Each bit is one device of 2^k unit fingers, never m copies. The kit scales the
* threshold sigma with total gate area, so a bit draws the spread of 2^k independent
* units while every bit and the reference draw on their own. Copies made with m would
* share one draw. One device a bit also keeps the device count low for the long
* whole-circuit transients.

* Reference, six units, so a unit carries a sixth of the reference current
XMrefc ref ref refm gnd sg13_hv_nmos w=24u l=0.5u ng=6 as=5.96p ad=4.56p ps=36.76u pd=26.28u $ cascode unit 4u/0.5u: short and wide so ref stays near 1.83 V at slow despite the body effect
XMrefm refm refm gnd gnd sg13_hv_nmos w=48u l=2u ng=6 as=11.92p ad=9.12p ps=66.76u pd=50.28u $ mirror unit 8u/2u: 16 um2 for about 1.6% current sigma, W/L 4 for a low VGS
Cwire_ref ref gnd 20f
Cwire_refm refm gnd 20f

* Bit 0, 1 unit
XMm0 m0 refm gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1 x 8u/2u, the reference density, so the ratio holds at every corner
XMc0 c0 ref m0 gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 x 4u/0.5u, small drain for fast switch-node recovery
XMp0 mix_p b0 c0 gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5u a unit halves the switches' drain capacitance at the mixer loads, whose pole sets the IF roll-off
XMn0 mix_n b0b c0 gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches its partner
Cwire_c0 c0 gnd 2.5f

* Bit 1, 2 units
XMm1 m1 refm gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 2 x 8u/2u, the reference density, so the ratio holds at every corner
XMc1 c1 ref m1 gnd sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 x 4u/0.5u, small drain for fast switch-node recovery
XMp1 mix_p b1 c1 gnd sg13_hv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.73u $ 0.5u a unit halves the switches' drain capacitance at the mixer loads, whose pole sets the IF roll-off
XMn1 mix_n b1b c1 gnd sg13_hv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.73u $ matches its partner
Cwire_c1 c1 gnd 3f

* Bit 2, 4 units
XMm2 m2 refm gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 x 8u/2u, the reference density, so the ratio holds at every corner
XMc2 c2 ref m2 gnd sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 4 x 4u/0.5u, small drain for fast switch-node recovery
XMp2 mix_p b2 c2 gnd sg13_hv_nmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.09u pd=3.46u $ 0.5u a unit halves the switches' drain capacitance at the mixer loads, whose pole sets the IF roll-off
XMn2 mix_n b2b c2 gnd sg13_hv_nmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.09u pd=3.46u $ matches its partner
Cwire_c2 c2 gnd 4f

* Bit 3, 8 units
XMm3 m3 refm gnd gnd sg13_hv_nmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 8 x 8u/2u, the reference density, so the ratio holds at every corner
XMc3 c3 ref m3 gnd sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 8 x 4u/0.5u, small drain for fast switch-node recovery
XMp3 mix_p b3 c3 gnd sg13_hv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.55u pd=6.92u $ 0.5u a unit halves the switches' drain capacitance at the mixer loads, whose pole sets the IF roll-off
XMn3 mix_n b3b c3 gnd sg13_hv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.55u pd=6.92u $ matches its partner
Cwire_c3 c3 gnd 6f

* Bit 4, 16 units
XMm4 m4 refm gnd gnd sg13_hv_nmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ 16 x 8u/2u, the reference density, so the ratio holds at every corner
XMc4 c4 ref m4 gnd sg13_hv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 16 x 4u/0.5u, small drain for fast switch-node recovery
XMp4 mix_p b4 c4 gnd sg13_hv_nmos w=8u l=0.5u ng=16 as=1.67p ad=1.52p ps=15.5u pd=13.8u $ 0.5u a unit halves the switches' drain capacitance at the mixer loads, whose pole sets the IF roll-off
XMn4 mix_n b4b c4 gnd sg13_hv_nmos w=8u l=0.5u ng=16 as=1.67p ad=1.52p ps=15.5u pd=13.8u $ matches its partner
Cwire_c4 c4 gnd 10f

* Bit 5, 32 units
XMm5 m5 refm gnd gnd sg13_hv_nmos w=256u l=2u ng=32 as=51.04p ad=48.64p ps=284.8u pd=268.2u $ 32 x 8u/2u, the reference density, so the ratio holds at every corner
XMc5 c5 ref m5 gnd sg13_hv_nmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u $ 32 x 4u/0.5u, small drain for fast switch-node recovery
XMp5 mix_p b5 c5 gnd sg13_hv_nmos w=16u l=0.5u ng=32 as=3.19p ad=3.04p ps=29.3u pd=27.7u $ 0.5u a unit halves the switches' drain capacitance at the mixer loads, whose pole sets the IF roll-off
XMn5 mix_n b5b c5 gnd sg13_hv_nmos w=16u l=0.5u ng=32 as=3.19p ad=3.04p ps=29.3u pd=27.7u $ matches its partner
Cwire_c5 c5 gnd 18f

.ends trim_dac
