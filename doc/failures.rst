Design failures
===============

Each entry gives what failed, why, and what fixed it.

Conversion gain 11.6 dB at first cut
   The first transistor run at typical gave 11.6 dB against the 12 dB
   limit. Only 0.29 V peak of LO reached the LO pair, because the LO
   followers drove 60 um sg13_hv sinks whose drain capacitance loaded them at
   27 GHz, and the quad's 10 ohm a device of degeneration cost more gain than
   planned. The sinks were made from a denser reference (1 um at 50 uA, so
   30 um a follower), the quad degeneration was halved to 5 ohm a device, and
   the IF stage gain was raised from 1.75 to 2.15. Typical gain is now 14.7 dB.

Trim step 2.7 mV to 2.8 mV
   After the IF stage gain was raised, the dac bench at tt gave a largest
   step of 2.80 mV against the 2.5 mV limit, because the DAC unit was still
   sized for the planned IF gain of 1.24. The DAC reference was cut from
   29.6 uA to 23.7 uA (unit 5.9 uA).

DAC bench too slow as a DC sweep
   A .dc sweep of the code through the level shifters needed gmin stepping
   at every code, because the cross-coupled level shifters have no unique
   solution to continue from, and took minutes. The bench now steps the code
   through the level shifters in a transient, one code every 2 ns, and takes
   each code's mean once it has settled.

Operating point failed at slow, -20 °C
   With every block in place the operating point failed at slow, -20 °C
   (NaN in the self-heating of the iref diode during gmin stepping). A 1 Gohm
   shunt on every node (option rshunt) lets it converge and changes no
   figure by a visible amount (2.4 nA at 2.4 V). Every deck sets it.

npn13G2 VCE above 1.5 V
   The first vce bench run found 2.17 V and 1.77 V on the npn13G2 sinks that
   set the RF and LO-input levels (collectors 0.3 V and 0.7 V under vcc,
   emitters grounded), 1.70 V on the comparator preamplifier when a large
   input turned one side off, and 1.62 V on the LO limiter. The two sinks are
   now sg13_hv NMOS, the comparator's common collector drop was raised from
   0.3 V to 0.65 V, and the LO input level was raised from vcc - 0.7 V to
   vcc - 0.4 V.

Comparator too slow at slow, 85 °C
   After the common collector drop was raised, the comparator bench at slow,
   85 °C gave its decision 2.37 ns after the logic clock fell, later than the
   2 ns at which the logic reads it. Three stages were slow: the level_up
   pull-down (1.14 V of gate drive against a PMOS), the StrongARM input pair
   at the lower preamplifier output level, and a stacked-PMOS set-reset hold
   stage. The level_up pull-downs and input inverter were doubled, the latch
   input pair and tail doubled, the hold stage replaced by direct drive with
   a weak keeper, and 3 fF from each preamplifier output to clkb cancels most
   of the latch's common-mode kick. The worst delay is now 1.20 ns.

Comparisons in ngspice control scripts wrote files
   ``if level > 0.5`` in a .control block redirected output to a file named
   0.5 and tested only that the vector was nonzero. The trim and chip decks
   now use ``gt``.

Bench ground source
   A ``Vgnd gnd 0 0`` line aborted ngspice with a shorted source, because
   ngspice treats the net gnd as node 0. Decks tie nothing to gnd.

Logic co-simulation cannot restart
   d_cosim refuses a second transient in the same ngspice session (the
   compiled Icarus image has already run), so a search cannot be repeated
   with alterparam and reset. Each trim and chip run is one transient.

Gain and trim step lost at the process crossings
   With the first-cut bias, conversion gain fell to 10.2 dB with tt MOS,
   resistors and capacitors bcs, HBT wcs, 2.375 V and 85 °C, and the trim
   range to 52.5 mV there (schematic, short benches). The mixer tail was a
   fixed current, so the quad's Gm R_L moved with the resistor corner and
   fell with temperature as I/V_T, and the Widlar branch's current did not
   track rppd. A PTAT loop (V_T ln 8 over rppd) now feeds the quad, the IF
   stage and the followers, and the DAC reference is a PTAT and VBE mix over
   rppd. The IF stage emitter resistors now have the loads' length, so both
   carry the same share of contact resistance, and its transistors are
   Nx = 2 at half the current density, which removed most of the HBT
   corner from its gain. The tail rose from 4 mA to 5 mA. At the 32 process
   crossings of ss and ff with resistors and capacitors together, the gain
   is 13.2 dB to 17.6 dB and the trim range 62.6 mV to 72.7 mV (extracted
   core, run build/lead/cross1 of 2026-12-20).

PTAT loop with stacked diodes saturated
   The first PTAT loop had a diode above each side to keep the B device's
   VCE low. The hv PMOS needs about 1.6 V of gate drive at 58 uA, so the
   diode left the B device at 0.08 V to 0.16 V VCE at 85 °C, saturated.
   Without the diodes its VCE is 0.5 V to 1.2 V, and the B side stays under
   1.5 V at the high supply.

LO pair headroom at the LO peak read at half the stated peak
   The lo_peak bench drove 62.5 uA through the two 2 kohm LO base resistors
   in series, which holds the bases 0.25 V apart, not at the 0.5 V peak that
   its rows state. A voltage source between the bases now holds exactly
   0.5 V. With the true peak the LO pair kept only 0.32 V at slow, 85 °C, so
   the LO pair's base level was lowered from VBE + 0.61 V to VBE + 0.53 V.

Benches that probed the core through ember_analog broke on the extraction
   Once ember_core was simulated as its extraction, the lo_peak, vce and
   noise decks named nets inside it by their schematic paths
   (xdut.xcore.xmix.tail). Those names do not exist in the flat extracted
   netlist, so lo_peak and vce stopped with an error, and the noise bench's
   hold current went to two new floating nodes and printed 86.7 dB. The
   decks now use the extracted names (xdut.xcore.xmix_tail, labelled in the
   layout), and lo_peak and noise stop with an error unless the LO pair is
   really held.

Core layout against DRC and LVS
   The first drawings failed in five ways. The IF pair, re-sized to Nx = 2,
   kept the quad's pitch, so neighbouring devices overlapped (ContBar and
   nSD-block errors, and an LVS short of mix_p, ifa_p and gnd to the
   substrate); each device row is now spaced by its own ring. Metal2 pads
   on the base and collector strips sat 0.16 um from the emitter's Metal2
   (M2.b needs 0.21 um), so the pads now reach away from the emitter. Guard
   rings 0.6 um apart failed pSD.b, so rings are either shared or at least
   0.8 um apart, and rppd side by side either merge or sit 0.82 um apart
   (pSD, EXTBlock and SalBlock spacing). Short Metal2 stubs between pads
   left 0.1 um notches (M2.c1), so stubs are now pad width. Full-width row
   busses coupled rf_p to rf_n by 10 fF and mix_p to mix_n by 11 fF, and were
   cut to the span their taps need (2.2 fF and 4.4 fF). LVS also refused the
   schematic while it held the estimated wire loads, which were removed
   once the core was drawn.

Operating point failed at 85 °C with the high supply and bcs resistors
   The first run over the 96 crossings lost 14 runs to a failed operating
   point, all at 85 °C, 2.625 V and bcs resistors: conversion and flatness
   with bcs HBTs, dac and vce with wcs HBTs. In the first case the reference
   diode's self-heating term blew up during gmin stepping, so the PTAT loop's
   nodes now carry a .nodeset inside bias. With it the conversion and
   flatness decks then failed where the HBTs were wcs instead, and in every
   case the failure came from KLU: the same decks with ngspice's default
   sparse solver converged at all six corners, with the same figures where
   both converged and about the same run time. The short transient decks
   and the dac and vce decks now use the default solver.

Long runs held near 2 ps steps by XSPICE
   With a 3 ps limit the chip deck still took steps near 2 ps and rejected
   30% of its time points. ngspice lowers the truncation tolerance trtol from
   7 to 1 in any deck with an XSPICE instance, and overrides
   ``.option trtol``. ``set xtrtol=7`` in the long decks restores the usual
   value: no rejected points and 46% fewer Newton iterations.

A 4 ps step stopped the trim run at fast
   A 4 ps maximum step held the trim offsets within 0.03 mV of gear at tt,
   but the trim run at fast stopped at 0.11 ns with 'timestep too small' in
   the iref diode. Both long decks stay at 3 ps.

A leaner level_up broke the operating point
   A level_up without its input inverter, with XMclr's source on the logic
   input, met every comparator row, but the whole circuit's operating point
   then failed at tt with the XSPICE bridges driving the inputs, and at fast
   even with 50 ohm in series. The original cell was kept.

A staged transient repeated a failed run
   The long decks run their transient in stages so that the log shows where
   they are. After a failed stage, ``resume`` started a new transient from the
   operating point, up to four times. Each stage now resumes only when the
   one before reached its end.

Eight preamplifier instances stopped the search from settling
   With eight separate instances a side, the comparator's offset fell from
   4.2 mV to 1.2 mV, but the sixteen collectors' substrate capacitance took
   the preamplifier's band from 0.885 GHz to 0.198 GHz at tt. The trim
   bench at tt then left up to 3.99 mV after the hand-over, where one device
   a side left 1.59 mV, because a trial step no longer settled before the
   latch. One cascode device a side now isolates the pair's collectors, and
   the band is 0.78 GHz at tt with the same offset.

Sixteen instances a side gained little
   Sixteen cascoded instances a side left a sigma of 1.22 mV at 85 °C, not
   the 1.0 mV that averaging alone predicts, because the load resistors'
   mismatch then counts, and their input capacitance behind the swap
   switches took the band to 0.41 GHz at slow. Eight were kept.

The trim range at slow fell short of the capture range
   With one DAC step spread of 1.19 between fast and slow, the range at slow
   could not give 60 mV of capture range with any comparator. A DC run of the
   step chain split the spread into the followers' gain into 50 ohm, the IF
   stage and the DAC current. The followers went to Nx = 8 and the DAC
   reference's VBE mirror to l = 4 um, whose drain sits 0.46 V further from
   vcc at fast than at slow.

Model parameters from a held LO pair were wrong
   The model's first split took the RF divider and the quad's 28 GHz
   transconductance from .ac with the LO pair held (divider 0.963) and the
   switching factor from a DC step alone. The two errors cancelled within
   0.5 dB, which would have hidden a wrong model. With the LO running the
   divider is 0.797, and the mixing block now takes the divider and the
   conversion transconductance from a transient with the LO on.

A held level silently not applied
   In a model block deck, an alter placed after a .noise analysis found no
   vector, because the current plot had changed. ngspice printed an error,
   kept the old value and still exited 0. Every block deck now alters before
   it changes analysis, and the model bench fails on any error line in a log.

DAC step read high from 2 ns slots
   The model's first DAC block held each code for 2 ns, as the dac bench
   does, and read 2.75 mV at the carry at tt, against 2.27 mV from one
   operating point a code, because the output still moved by a few tenths of
   a mV at the end of the slot. The model takes the step from operating
   points. The dac bench's largest step at tt (2.27 mV at -20 °C, 2.29 mV
   at 85 °C) agrees with the model's 2.27 mV, because the bench reads each
   code in a window after 1.2 ns of settling.

The comparator's decision could not be timed at 1.8 ns
   Synthesis put cmp five gates from the registers, and at the 1.8 ns that
   the comparator_delay row allowed the path missed by 0.8 ns. The search
   now prepares both next codes, cmp drives one final mux in a kept
   submodule, and the row holds 1.5 ns.

The flow ran on one core under signoff
   signoff sets OMP_NUM_THREADS=1 for ngspice, and nproc obeys it, so the
   flow took one core. flow/run.sh counts cores without that variable.

Icarus reported a concatenation as unknown
   In Icarus 13, $isunknown over a concatenation of known signals returned 1,
   so the logic bench's comparator model never decided. Each signal is
   tested on its own.

Runs on a tree ahead of the committed circuit
   The datasheet's first IF sweep ran on a working tree with uncommitted
   circuit changes and gave 16.17 dB against the 15.61 dB of the CI run it
   was to be set beside. Datasheet runs are made on a clean export of a
   named commit.

PMOS bleed could not keep the IF stage's drop at 0.2 V
   The plan kept a 2.7 mA IF tail's load drop at 0.2 V with sg13_hv PMOS
   bleed currents into the loads. A resistive load can only rise by its own
   drop, and a bleed source stops sourcing when its drain reaches vcc less
   its saturation voltage, so with a 0.2 V drop the output could swing up by
   about 0.1 V where -15 dBm needs 0.28 V a side. The IF stage has no bleed.
   Its loads drop 0.32 V at tt (200 ohm at 1.6 mA a side), which leaves the
   IF level at 1.218 V at slow, 85 °C (project row if_level, at least 1.2 V).

Class A followers would have cost 10 mW
   Into 100 ohm, -15 dBm needs 0.4 V peak differential, 4 mA of load current.
   A follower transient at tt with 2.5 mA sinks compressed by 1.2 dB at that
   level, and 4.6 mA sinks (9.2 mA in all) were needed to bring it under
   0.3 dB. A cross-coupled pair that steers 6 mA between the two sides, with
   0.3 mA standing sinks, compressed by 0.16 dB at the same level for 6.6 mA.
   The pair is a positive-feedback loop, so the unloaded IF port's real part
   and a kick at it are rows (if_port_passive, if_port_kick).

Trim step 3.29 mV after the re-size
   The followers' gain rose from 0.75 to 0.93 and the IF stage's from 2.16 to
   2.54, and the step rose with them. The DAC reference mirror went from four
   to six units, so a unit carries a sixth of the reference current.

Untrimmed offset 16.6 mV to 17.3 mV with eight quad instances a device
   The first re-sized chain gave 16.6 mV sigma on the schematic (200 samples,
   LO at rest). Runs with one block's devices mismatch-free showed the quad
   carrying 11 mV to 15 mV of it, more than the plan's 9.5 mV, because the
   degeneration raises the quad's gain at rest (each pair at half the tail)
   against its switching gain. The rppd loads' own mismatch was the next
   term. The mixer loads went to 31 um2 and the IF loads to 11 um2, the
   followers to four instances a side, and the IF stage's gain went back from
   2.6 to 2.3 once the extracted gain allowed it. The figure is 14.5 mV on
   the extracted core (doc/attempts/untrimmed_offset.md).

The drawn 32-instance quad lost 1.7 dB against its schematic
   The first drawing of eight instances a device gave each RF pin 26 fF of
   wiring (base busses on every row), the 32 emitter lanes 82 fF and the
   mixer outputs 48 fF, and cost 1.7 dB where the 16-instance core had cost
   0.9 dB. Rows now face each other in pairs and share one base bus, and each
   emitter resistor sits beside its transistor, which brought the RF pins to
   16.5 fF and the loss to 1.3 dB.

IF flatness 2.26 dB at slow, 85 °C
   The re-sized mixer load (135 ohm) sees about 164 fF on the extracted core
   (sixteen quad collectors, the IF stage's four instances, the DAC switches'
   drains and 37 fF of wiring), which put its pole at 7.25 GHz at tt. The
   DAC switches went from 1 um to 0.5 um a unit, which took 14 fF off each
   node and brought the slow, 85 °C figure to 2.03 dB.

Two layout runs at once
   ``make mismatch`` and ``make leak-mismatch`` started together each drew the
   core, and one stopped in the kit's PyCell library, which writes and removes
   fixed files under /tmp. Draw the core once, then start the targets with
   ``make -o layout``.

Held operating points that converged only for some hold resistances
   The mixing block deck and the lo_drive bench held the mixer loads by
   cutting a 1 Tohm resistor to 0.1 ohm and solving a new operating point.
   At slow, -20 °C the quad deck failed at 0.1 ohm, at fast, 85 °C the
   mixing deck failed at 0.3 ohm, and with the planted half tail it failed at
   0.1 ohm, each time because gmin stepping drove the iref diode's
   self-heating to NaN. The mixing and lo_drive decks now hold the loads with
   a behavioural conductance whose gate rises in a DC sweep, or in a 50 ps
   ramp at the start of a transient, so every held solution grows from a
   converged one. The quad deck keeps a 0.3 ohm cut, which converged at every
   locked corner and with the half tail.
