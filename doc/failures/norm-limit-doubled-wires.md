# NORM's limit without margin for a slower TDC

## Symptom

`make wires` of 4d4e4eb read lock_time 7.31 us at ff with every estimated wire load doubled, against 2.85 us at the
estimated loads (model, on the fits that the model bench made from the schematic at wscale = 2). 27 of the 64
seeds took a second attempt at N = 10 and seed 22 a third: NORM ran out of its 224 cycles in each failed attempt.
At tt the worst lock rose from 2.70 to 3.59 us.

## Cause

The TDC's tap is the design's most wire-sensitive figure: 6.43 ps at ff grew to 8.43 ps at 2x (8.29 to 11.18 ps at
tt, 11.18 to 15.32 ps at ss, tdc bench, schematic). NORM times its legs across the TDC's window, which is 14 taps
wide, so each leg lasts longer in proportion. With the limit raised far enough to let every run finish, NORM's
longest run over seeds 1 to 64 took 199 cycles at ff at the estimated loads and 238 at 2x, and 220 at tt at 2x. The
224-cycle limit had been set above the corners' runs alone.

## Fix

The limit is 384 cycles, with a 9-bit count. Lock from reset at 2x then reads 3.59, 2.56 and 2.89 us at tt, ss and
ff (model, the same fits, seeds 1 to 64, every run in one attempt), and nothing moves at the estimated loads, where
no NORM came near 224. An attempt is now at most 1832 cycles and cal_fail rises within 5496 cycles (22.0 us).
The same limit lets the ss fit with the DCO's gain times 0.42 lock at every N (longest NORM 309 cycles), which the
note on NORM at a low gain had left open.
