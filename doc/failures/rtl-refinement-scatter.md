# Refined small-signal gain ran to its clamp

## Symptom

After 16384 cycles in lock at 2.5 ps of TDC jitter the refined KP_SMALL reached its 4.0 clamp on two of four seeds at tt and one at ff, and at ff the means at 1 and 2.5 ps came out equal (2.75 and 2.75) where a Gaussian sign detector needs about 1.5 and 2.7 (model, logic bench case refinement_jitter, N = 12, on the fits in tests/cases/model).

## Cause

The averaging count against the dither's size. A dither of one fine code moves the phase by 0.12 to 0.3 ps, so a block of 4096 samples correlated 66 to 230 counts against the ±1 sign's own noise of √4096 = 64, and the first four blocks, weighted 0.42, 0.14, 0.19 and 0.25 by the running average, left 25% to 50% rms. Through the division a low reading sets a gain up to four times too high. The block sums themselves were unbiased: over eight blocks they averaged within the scatter of the Gaussian figure at every corner, and the lag of two cycles is right: the same sums taken one cycle either side stay within about two noise widths of zero, against four to five at lag two. Two smaller errors remained: only samples within ±1 were counted, which reads 10% low at ff with 2.5 ps, where a few percent of the samples lie beyond a tap, and the count behind a feedback edge starts about 280 ps before the codes change, so that edge sees 93% of a code's step.

## Fix

The dither steps by 2.5·KP codes rounded (1 to 6), about 0.22 error units at every corner, every sample counts by its side, the sums of the first eight blocks are added before an eighth of the total is replaced by each new block, and the gain takes the factor 0.93. Over 60 seeds at N = 12 and 2.5 ps the refined gain lay within 0.78 to 1.33 of the Gaussian figure at ff and 0.84 to 1.18 at tt, with 10% and 8% rms. In the logic bench every refined gain lay within 0.82 to 1.34 of that figure at 1 and 2.5 ps at every corner (means at 1 and 2.5 ps: 1.68 and 2.85 at ff). One seed at ff with 2.5 ps reads 1.34: its first four blocks fell 1 to 2 sigma low on the TDC's own noise, while the phases recorded in the run predict normal sums.
