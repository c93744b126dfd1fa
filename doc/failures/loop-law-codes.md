# Law codes miss the fine bank in the loop deck

## Symptom

At tt the DCO law put 3.0 GHz at codes (17, 37, 32), 2999.95 MHz by the law. A check of those codes in the DCO deck at the loop's 2 ps step read 3006.91 MHz, 45 fine codes (152.6 kHz each) away, so the lock point lay outside the fine bank (schematic, loop bench run outside signoff).

## Cause

The law is fitted to ten code sets spread over the whole coarse range, at 50 steps a cycle, and its largest residual at tt was 0.78% of the period. A fine code is 0.005% of the frequency, so the law alone cannot place the fine code.

## Fix

The loop bench checks the law's codes at its own step, with the fine code 8 below and above to measure the fine gain. When the lock point falls outside fine codes 2 to 61, it takes the codes again for the target scaled by the ratio that the check found, and checks those once. At tt the second set (17, 40, 24) read 3000.03 MHz. The loop deck's probe then read 3000.12 MHz on the same codes, so the integrator's fraction is taken from the probe, and the model's copy of the fit is scaled to the probe's frequency.

A later fix replaced the retry at a scaled target by steps of the middle code towards a lock point at fine 18 to 45
(note on a carry inside the loop bench's phase step).
