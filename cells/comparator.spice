* Clocked comparator
.subckt comparator inp inn clk clkb swap swapb out vcc gnd ref
* The latch runs from clkb alone, so clk has no load inside.

* mirror the 10 uA reference into the preamplifier tail
XMref ref ref gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit finger, long for matching to the tail
* The tail sees as little as 0.3 V at slow and -20 C, so it is made of twenty wide unit fingers to keep VDSAT near 0.19 V.
XMtail emit ref gnd gnd sg13_hv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 20 units, 190 uA

* pass the inputs straight
* The PMOS carries most of the conduction because the NMOS has little gate drive above a 1.7 V input.
XMsan inp swapb ina gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ helps the PMOS at the 1.2 V slow input level
XMsap inp swap ina vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 1.6 kohm on: sets the noise, wider adds input load
XMsbn inn swapb inb gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMsan
XMsbp inn swap inb vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ as XMsap

* pass the inputs crossed
XMxan inn swap ina gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMsan
XMxap inn swapb ina vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ as XMsap
XMxbn inp swap inb gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMsan
XMxbp inp swapb inb vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ as XMsap

* preamplifier pair
XQa pren ina emit gnd npn13G2 Nx=1 $ smallest device keeps the Miller load on the inputs low
XQb prep inb emit gnd npn13G2 Nx=1 $ as XQa

* hang the collector loads from a common drop
* A common drop of 0.65 V keeps the device that a large input turns off under 1.5 V VCE, at the cost of
* a resting VCE near 0.7 V at fast, 85 C.
XRcom vcc top gnd rppd w=2u l=26.3u b=0 $ 3.45 kohm, 0.65 V at 190 uA
XRa top pren gnd rppd w=1u l=18u b=0 $ 4.3 kohm, gain 15 at typical and 12.5 at fast, 85 C
XRb top prep gnd rppd w=1u l=18u b=0 $ as XRa

* limit the preamplifier to about 1 GHz
* The band-limit capacitors go to ground, not across the pair, so they also absorb the latch's common-mode kickback.
XCbandp prep gnd cap_cmim w=2.5u l=2.5u $ with parasitics, 0.9 GHz at typical
XCbandn pren gnd cap_cmim w=2.5u l=2.5u $ as XCbandp

* evaluate in a StrongARM latch while clkb is high
XMlt latch_tail clkb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the input pair for fast regeneration
XMip drain_p prep latch_tail gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small gate-drain charge; 4u kicked VCE 0.1 V higher
XMin drain_n pren latch_tail gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMip
XMnp latch_n latch_p drain_p gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration under 0.3 ns at slow
XMnn latch_p latch_n drain_n gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMnp
XMpp latch_n latch_p vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ restores the winning node to vcc
XMpn latch_p latch_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMpp

* precharge while clkb is low
XMrp latch_n clkb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets in well under the 2 ns reset phase
XMrn latch_p clkb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMrp
XMrdp drain_p clkb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMrp
XMrdn drain_n clkb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMrp

* buffer the latch nodes
* Both latch nodes get equal inverters because a gate whose load depends on the held state biased every decision the same way.
XMbpp set latch_n vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the hold gates within 0.2 ns
XMbpn set latch_n gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ high switching threshold so set rises early
XMbnp reset latch_p vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as XMbpp
XMbnn reset latch_p gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMbpn

* hold the decision through the reset phase
XMqp1 q_stack reset vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ stacked pair, three times the NMOS
XMqp2 hold holdb q_stack vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ as XMqp1
XMqn1 hold reset gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the hold latch within 0.2 ns
XMqn2 hold holdb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMqn1
XMqbp1 qb_stack set vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ as XMqp1
XMqbp2 holdb hold qb_stack vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ as XMqp1
XMqbn1 holdb set gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMqn1
XMqbn2 holdb hold gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMqn1

* drive the output
XMop out holdb vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives level_down and wire, about 20 fF
XMon out holdb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the PMOS

* wire estimates
Cwire_ina ina gnd 3f
Cwire_inb inb gnd 3f
Cwire_emit emit gnd 3f
Cwire_top top gnd 2f
Cwire_prep prep gnd 3f
Cwire_pren pren gnd 3f
Cwire_latch_p latch_p gnd 2f
Cwire_latch_n latch_n gnd 2f
Cwire_set set gnd 1f
Cwire_reset reset gnd 1f
Cwire_hold hold gnd 2f
Cwire_holdb holdb gnd 2f
Cwire_out out gnd 2f
.ends
