* First IF stage
.subckt if_stage in_p in_n out_p out_n vb_if vcc gnd

* 200 ohm loads, 0.32 V drop at 1.6 mA a side, 11 um2 each for their mismatch
* The drop is the largest upward swing a side can make, and it stays small enough for a 1.2 V IF level at slow, 85 C.
XRlp vcc out_p gnd rppd w=4u l=2.81u b=0
XRln vcc out_n gnd rppd w=4u l=2.81u b=0

* four Nx=1 instances a side, 222 ohm each, so the pair's area draws average
* The emitter resistors have the loads' width, so the gain ratio holds over the resistor corner.
XQpa out_p in_p ep1 gnd npn13G2 Nx=1
XQpb out_p in_p ep2 gnd npn13G2 Nx=1
XQpc out_p in_p ep3 gnd npn13G2 Nx=1
XQpd out_p in_p ep4 gnd npn13G2 Nx=1
XQna out_n in_n en1 gnd npn13G2 Nx=1
XQnb out_n in_n en2 gnd npn13G2 Nx=1
XQnc out_n in_n en3 gnd npn13G2 Nx=1
XQnd out_n in_n en4 gnd npn13G2 Nx=1
XRpa ep1 tail gnd rppd w=4u l=3.15u b=0
XRpb ep2 tail gnd rppd w=4u l=3.15u b=0
XRpc ep3 tail gnd rppd w=4u l=3.15u b=0
XRpd ep4 tail gnd rppd w=4u l=3.15u b=0
XRna en1 tail gnd rppd w=4u l=3.15u b=0
XRnb en2 tail gnd rppd w=4u l=3.15u b=0
XRnc en3 tail gnd rppd w=4u l=3.15u b=0
XRnd en4 tail gnd rppd w=4u l=3.15u b=0

* 3.2 mA tail from the PTAT loop, 16 times its reference
* 0.32 V of degeneration keeps its VCE near 1.3 V at fast, 85 C, where the IF stage emitters sit highest
XQT tail vb_if et gnd npn13G2 Nx=4
XRT et gnd gnd rppd w=4.4u l=1.42u b=0

.ends if_stage
