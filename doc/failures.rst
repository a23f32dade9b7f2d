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
