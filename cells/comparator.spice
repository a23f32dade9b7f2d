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

* preamplifier pair, eight separate instances a side
* The kit draws each instance's emitter area on its own, so eight instances take the pair's offset from
* 4.9 mV to 1.4 mV (one sigma, 85 C), which keeps a pass of the search off the rails inside the trim range.
XQa1 ca ina emit gnd npn13G2 Nx=1 $ Nx = 1 each: the offset averages over instances, not over Nx
XQa2 ca ina emit gnd npn13G2 Nx=1
XQa3 ca ina emit gnd npn13G2 Nx=1
XQa4 ca ina emit gnd npn13G2 Nx=1
XQa5 ca ina emit gnd npn13G2 Nx=1
XQa6 ca ina emit gnd npn13G2 Nx=1
XQa7 ca ina emit gnd npn13G2 Nx=1
XQa8 ca ina emit gnd npn13G2 Nx=1
XQb1 cb inb emit gnd npn13G2 Nx=1 $ as XQa1
XQb2 cb inb emit gnd npn13G2 Nx=1
XQb3 cb inb emit gnd npn13G2 Nx=1
XQb4 cb inb emit gnd npn13G2 Nx=1
XQb5 cb inb emit gnd npn13G2 Nx=1
XQb6 cb inb emit gnd npn13G2 Nx=1
XQb7 cb inb emit gnd npn13G2 Nx=1
XQb8 cb inb emit gnd npn13G2 Nx=1

* cascode the pair
* Without cascodes, eight instances a side held the band at 0.2 GHz with their substrate capacitance, and the
* preamplifier no longer settled between a code change and the latch.
XQca pren vcas ca gnd npn13G2 Nx=1 $ one device a side keeps the load node as light as with a single pair
XQcb prep vcas cb gnd npn13G2 Nx=1 $ as XQca

* bias the cascodes 0.3 V to 0.4 V above the input common mode
* XQcd sits on the pair's emitter node at the pair's density, so vcd follows the input common mode and
* the pair keeps about 0.3 V VCE at every corner.
XQcd vcd vcd emit gnd npn13G2 Nx=1
XRcas vcas vcd gnd rppd w=0.5u l=58u b=0 $ about 30 kohm, 0.32 V at fast and 0.4 V at slow
XRcastop vcc vcas gnd rppd w=0.5u l=110u b=0 $ about 57 kohm from vcc, 11 uA to 14 uA
XCcas vcas gnd cap_cmim w=5u l=5u $ holds vcas against the pair's switching

* hang the collector loads from a common drop
* A common drop of 0.65 V keeps the device that a large input turns off under 1.5 V VCE, at the cost of
* a resting VCE near 0.7 V at fast, 85 C.
XRcom vcc top gnd rppd w=2u l=26.3u b=0 $ 3.45 kohm, 0.65 V at 190 uA
XRa top pren gnd rppd w=1u l=18u b=0 $ 4.3 kohm, gain 15 at typical and 12.5 at fast, 85 C
XRb top prep gnd rppd w=1u l=18u b=0 $ as XRa

* limit the preamplifier to about 1 GHz
* The band-limit capacitors go to ground, not across the pair, so they also absorb the latch's common-mode kickback.
XCbandp prep gnd cap_cmim w=2.1u l=2.1u $ with the latch, cascode and XCneu loads, 0.78 GHz at typical in reset
XCbandn pren gnd cap_cmim w=2.1u l=2.1u $ as XCbandp

* evaluate in a StrongARM latch while clkb is high
* The input pair sits at the preamplifier's low output level (1.1 V at slow), so it is sized for current rather than for low kickback.
XMlt latch_tail clkb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice the input pair, keeps latch_tail near 30 mV
XMip drain_p prep latch_tail gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ current at the 1.1 V slow input level; 2u took 0.2 ns longer
XMin drain_n pren latch_tail gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as XMip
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
XMbpp set latch_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the latch node; 4u cost 0.25 ns
XMbpn set latch_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ high switching threshold so set rises early
XMbnp reset latch_p vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMbpp
XMbnn reset latch_p gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMbpn

* invert set for the output pull-up
XMsetbp setb set vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds setb high through the reset phase
XMsetbn setb set gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the output PMOS gate down in about 60 ps

* drive the output from set and reset
* Both drivers are off in the reset phase, and the keeper below holds the decision. A set-reset latch in this place
* put a series PMOS in the reset path and cost 0.4 ns at slow, 85 C.
XMop out setb vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives level_down and wire, about 20 fF
XMon out reset gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full gate drive from reset, half the PMOS

* hold the decision through the reset phase
XMkp out_keep out vcc vcc sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, adds little load to out
XMkn out_keep out gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMkp
XMkbp out out_keep vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and weak, so the drivers overpower it
XMkbn out out_keep gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMkbp

* cancel the latch's common-mode kickback
* clkb moves against the latch's tail and drain nodes at both clock edges. Without these capacitors the kick
* at the start of the reset phase lifted a preamplifier device held off by a large input to 1.54 V VCE at tt, -20 C.
XCneup prep clkb cap_cmim w=1.4u l=1.4u $ 3 fF, least VCE between 1 fF and 4 fF
XCneun pren clkb cap_cmim w=1.4u l=1.4u $ as XCneup

* wire estimates
Cwire_ina ina gnd 3f
Cwire_inb inb gnd 3f
Cwire_emit emit gnd 3f
Cwire_ca ca gnd 2f
Cwire_cb cb gnd 2f
Cwire_vcas vcas gnd 1f
Cwire_top top gnd 2f
Cwire_prep prep gnd 3f
Cwire_pren pren gnd 3f
Cwire_latch_p latch_p gnd 2f
Cwire_latch_n latch_n gnd 2f
Cwire_set set gnd 1f
Cwire_reset reset gnd 1f
Cwire_setb setb gnd 1f
Cwire_out_keep out_keep gnd 1f
Cwire_out out gnd 2f
.ends
