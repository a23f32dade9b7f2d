# Capture range

The capture range on a side is the trim range less one step less three sigma of the comparator's own offset. Inside it neither pass of the search clamps at a rail. The plan asks for at least 60 mV at every corner and at both temperature ends. The comparator's offset (c) was measured with the comparator_offset bench (`signoff sim signoff/ember_mixer.toml comparator_offset --corner C --at temp=T --samples 100`, fixed-seed mismatch, preamplifier at DC). Range and largest step come from the dac bench at the locked corners, on the extracted core. Every run below is of 2026-12-20.

With one preamplifier device a side, sigma of c is 3.57 mV at -20 °C and 4.93 mV at 85 °C (slow, runs build/lead/cmpoff1_slow_*), which leaves 48.4 mV of capture at slow, 85 °C.

## Attempt 1: eight preamplifier instances a side

The pair became eight separate Nx = 1 instances a side, so the kit's area draw averages over eight. Sigma of c fell to 1.01 mV at -20 °C and 1.45 mV at 85 °C. With the DAC and IF chain of commit d61e901 the capture range at slow was 57.5 mV at -20 °C and 56.1 mV at 85 °C. The range at slow sits 8.5% under typical and 15% under fast, so no comparator alone closes it.

The sixteen collectors also brought the preamplifier's band from 0.885 GHz to 0.198 GHz at tt (0.14 GHz at slow, run build/lead/cmpac). The trim bench at tt with five samples then left up to 3.99 mV after the hand-over, against 1.59 mV with one device a side (runs build/lead/trimNew and build/lead/trimOld), because the preamplifier no longer settled between a code change and the latch. This form was not kept.

## Attempt 2: a narrower step spread, and cascodes

A DC run of the step chain at five crossings (build/lead/spread) split the spread between fast and slow at -20 °C (ratio 1.185) into the followers' gain into 50 ohm (0.689 to 0.760), the IF stage (2.17 to 2.23) and the step at the mixer load (1.355 to 1.412 mV). Three changes narrowed it to 1.14:
- IF followers of Nx = 8 in place of Nx = 4 (follower gain 0.737 to 0.792);
- XMPV and XMPdv in bias at l = 4 um, because XMPdv's drain sits 0.6 V under vcc at slow and 1.06 V at fast;
- the DAC reference scaled by 0.978 (XMPdv w = 9 um, XMPdp w = 0.45 um), which holds the largest step at fast near 2.42 mV.

The eight instances a side now sit under one cascode device a side, biased 0.3 V to 0.4 V above the input common mode, which brings the band back to 0.78 GHz at tt and 0.64 GHz at slow (build/lead/cmpac_cas). Sigma of c is 0.98 mV at -20 °C, 1.16 mV at 27 °C and 1.40 mV at 85 °C (build/lead/cmpoffc_*). The trim bench at tt with five samples left 0.09 mV to 1.68 mV (build/lead/trimCas).

| Corner | Range | Largest step | 3 sigma of c | Capture |
|---|---|---|---|---|
| tt, -20 °C | 70.14 mV | 2.27 mV | 2.94 mV | 64.9 mV |
| tt, 85 °C | 70.67 mV | 2.29 mV | 4.20 mV | 64.2 mV |
| slow, -20 °C | 65.40 mV | 2.14 mV | 2.94 mV | 60.3 mV |
| slow, 85 °C | 65.45 mV | 2.21 mV | 4.20 mV | 59.0 mV |
| fast, -20 °C | 74.90 mV | 2.42 mV | 2.94 mV | 69.5 mV |
| fast, 85 °C | 75.22 mV | 2.41 mV | 4.20 mV | 68.6 mV |

Ranges and steps from build/lead/dac16 (the comparator does not move them). Missed at slow, 85 °C, by 1.0 mV. This design is kept.

## Attempt 3: sixteen cascoded instances a side

Sixteen instances a side under the same cascodes gave a sigma of 0.85 mV at -20 °C and 1.22 mV at 85 °C (build/lead/cmpoffc16_*), not the 1.0 mV that averaging alone would give, because the load resistors' own mismatch now counts. The capture range at slow, 85 °C would be 59.6 mV. The pair's input capacitance behind the 1.6 kohm swap switches brought the band down to 0.41 GHz at slow (build/lead/cmpac_cas16), too slow to settle a trial step before the latch. Not kept.

## Outcome

The capture range stays listed in signoff/pending with its best kept figure, 59.0 mV at slow, 85 °C. The trim logic raises trim_sat only when both passes end at the same rail, so a part between the capture range and the trim range is not rejected: one pass clamps, and the averaged code is off by half of that pass's overshoot. The logic bench checks that case with the comparator's offset at plus and minus 3.9 mV.

## On the re-budgeted chain

The chain's re-budget of 2026-12-21 changed the DAC's reference mirror to six units and halved its switches. In the clean-clone CI run of commit d9f698d the range at slow is 64.98 mV at -20 °C and 64.69 mV at 85 °C, with largest steps of 2.12 mV and 2.19 mV, so the capture range is 59.9 mV at -20 °C and 58.3 mV at 85 °C with the comparator sigmas above. No attempt was made on it in that work, and it stays listed.
