* First IF stage
.subckt if_stage in_p in_n out_p out_n vb_if vcc gnd

* 250 ohm loads, 0.2 V drop at 0.8 mA a side
XRlp vcc out_p gnd rppd w=2u l=1.65u b=0
XRln vcc out_n gnd rppd w=2u l=1.65u b=0

* two instances a side, 140 ohm each for a gain of 2.15
* Nx=2 halves the current density, which takes most of the HBT corner out of the gain.
* The emitter resistors have the loads' length, so the gain ratio holds over the resistor corner.
XQpa out_p in_p epa gnd npn13G2 Nx=2
XQpb out_p in_p epb gnd npn13G2 Nx=2
XQna out_n in_n ena gnd npn13G2 Nx=2
XQnb out_n in_n enb gnd npn13G2 Nx=2
XRpa epa tail gnd rppd w=3.56u l=1.65u b=0
XRpb epb tail gnd rppd w=3.56u l=1.65u b=0
XRna ena tail gnd rppd w=3.56u l=1.65u b=0
XRnb enb tail gnd rppd w=3.56u l=1.65u b=0

* 1.6 mA tail from the PTAT loop
* 0.35 V of degeneration keeps its VCE near 1.3 V at fast, 85 C, where the IF stage emitters sit highest
XQT tail vb_if et gnd npn13G2 Nx=4
XRT et gnd gnd rppd w=2u l=1.42u b=0

.ends if_stage
