# Decision noise

Case S1 of the plan's second review: with the other residual terms at their worst (swap residual 0.3 mV, sampled LO ripple 0.52 mV, DAC settling 0.2 mV, taken as aligned) and the largest step of 2.45 mV, fewer than 0.01% of parts may end over 4 mV after the trim. `make trim-noise` (model/trim_search.py, 2,000,000 parts with offsets spread evenly over the capture range) finds that the decision noise must stay under 0.392 mV rms for that. The noise at a decision is the IF output noise over the preamplifier's noise bandwidth and the preamplifier's own noise, both estimates from .noise, because ngspice's devices are silent in transient. Every run below is of 2026-12-20.

## Attempt 1: the first-cut comparator

One preamplifier device a side, band 0.885 GHz at tt, noise bandwidth 1.24 GHz. The estimate was 0.58 mV rms (11.6 nV/√Hz at the IF pins from the noise bench, and 0.28 mV to 0.37 mV of the comparator's own), and 0.108% of parts ended over 4 mV.

## Attempt 2: a narrower band

Eight uncascoded instances a side narrowed the band to 0.14 GHz to 0.29 GHz, which took the estimate to 0.29 mV at tt and about 0.39 mV at fast, 85 °C, just inside the bound. The preamplifier then no longer settled a trial step before the latch: the trim bench at tt left up to 3.99 mV after the hand-over (build/lead/trimNew). The model of the search with a first-order settling error shows why (`python3 model/trim_search.py --sigma-mv 0 --settling R --capture-mv 59 --comparator-sigma-mv 1.16 --trials 1000000`): a trial step that settles only to 2% leaves 0.02% of parts over 4 mV without any noise, and to 10% leaves 4.6%. Not kept.

## Attempt 3: the cascoded preamplifier

The kept comparator (attempt 2 of doc/attempts/capture_range.md) has a noise bandwidth of 0.97 GHz at tt and 0.28 mV rms of its own noise. The model bench at tt (build/lead/model_tt, extracted core) puts the decision noise at 0.525 mV rms, and `python3 model/trim_search.py --sigma-mv 0.525 --comparator-sigma-mv 1.16 --capture-mv 59` leaves 0.064% of parts over 4 mV (largest residual 3.75 mV, none flagged by trim_sat).

## Outcome

Unmet, listed in signoff/pending as trim_noise with 0.064% of parts over 4 mV. The band cannot be narrowed while a trial step must settle to about 1% in the 2 ns between a code change and the latch. Repeating the last decision of each pass would take two more clock cycles, about 12% more CPU in every long run, whose CPU is already over its target.
