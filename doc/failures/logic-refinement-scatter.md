# Refined small-signal gain scatters up to its clamp

## Symptom

After 16384 cycles in lock with 2.5 ps of TDC jitter, the refined KP_SMALL ran to its upper clamp (4.0) on one of four seeds at tt and at ff, where a sign detector under Gaussian jitter of the same total sigma needs 1.7 (tt) and 2.7 (ff). At ff with 1 ps it spread from 1.67 to 3.65 against 1.4 to 1.6, so its mean came out no lower than at 2.5 ps. At ss and at tt with 1 ps the four seeds stayed within 15% of the Gaussian figure (model, logic bench case refinement_jitter, N = 12, on the fits in tests/cases/model).

## Cause

Not established. A likely one is that the dither moves the phase by one fine code's drift, 0.17 ps at ff and 0.2 ps at tt, so each 4096-cycle block's correlation holds only a few counts above its own noise, and a block that reads low sets a gain up to four times too high through the division.

## Fix

Open in the logic. The logic bench runs four seeds a jitter and fails a refined gain at its clamp.
