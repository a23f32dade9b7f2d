# Untrimmed offset

The untrimmed offset is the IF output's DC offset at code 32 with the LO at rest and the RF port terminated, over 200 fixed-seed mismatch samples at tt (`make mismatch`, offset_dc bench). The plan asks for at most 14.5 mV sigma, so that the smallest trim range is at least 4.5 sigma. Before the re-budget of the chain it was 19.9 mV with four quad instances a device and two IF instances a side. Every run below is of 2026-12-21.

The quad's term is its input offset times its gain at rest, with each RF pair at half the tail, and the degeneration that the compression budget needs raises that gain against the switching gain: with 20 ohm a device the gain at rest is about 0.77 of the gain at full tail, where an undegenerated pair gives 0.5. So the quad's term did not fall with the square root of its instances as far as the plan expected.

## Attempt 1: eight quad instances, four IF instances, larger loads

The first re-sized chain (quad 24 ohm a device, IF stage gain 2.3, followers Nx = 8) gave 16.6 mV on the schematic (run build/runs/me/mm1). Runs with one block's devices mismatch-free, 40 samples each, put the quad's share near 11 mV and the followers' near 6 mV. Four follower instances a side gave 16.2 mV (build/runs/me/mm2), and mixer loads of 31 um2 and IF loads of 11 um2 gave 14.7 mV (build/runs/me/mm3), both on the schematic.

## Attempt 2: less quad degeneration and more IF gain

To recover the 1.7 dB that the first drawing of the 32-instance quad lost, the quad went to 20 ohm a device and the IF stage gain to 2.6. On the extracted core the sigma rose to 16.8 mV (build/runs/me/mmx1), and the schematic with the same sizes gave 17.3 mV with the quad's term about 15 mV (the quad mismatch-free gave 7.9 mV, build/runs/me/b_nq). Twelve quad instances a device gave 13.8 mV on the schematic (build/runs/me/v_q12) but cost 13% of the RF divider, so the gain it would need back offsets most of the gain in offset.

## Attempt 3: the redrawn core and an IF gain of 2.4

The redrawn core (rows in pairs sharing base busses, resistors beside their transistors) lost 1.3 dB instead of 1.7 dB, which let the IF stage's gain come back to 2.4 with the typical gain at 15.0 dB. `make mismatch` on the extracted core of commit 85b034c gave 13.8 mV sigma, from -40.6 mV to +36.6 mV (run build/mismatch). The smallest trim range, 64.7 mV at slow, 85 °C, is 4.7 sigma. The budget is met.
