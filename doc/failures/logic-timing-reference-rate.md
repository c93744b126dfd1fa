# Logic misses 250 MHz at the slow corner

## Symptom

The stock flow routes the logic with no violation, but the routed logic misses setup by 3.73 ns at the slow corner
(ASAP7 SS Liberty, 0.63 V, 100 C) and by 0.77 ns at the fast corner, with the clk_ref period of 4 ns and the 5% derate.
Hold is met at both corners. The flow's repair of the tree and of the global route made no headway on the worst path.

## Cause

Two groups of paths are too deep for one reference period. The TDC word is captured on the falling edge of clk_ref
and used on the next rising edge, so the decode, MIDDLE's crossing and averaging logic (its combinational divider
of the crossing sum) and the carry into the coarse code get half a period: the path from tdc_sample to settle.coarse
needs 5.8 ns of logic at the slow corner against 2 ns. NORM computes the match, the bow and the fine gain from the leg
times in one cycle through a combinational divider and three multipliers: its paths to middle and to the dividers'
quotients need 7.5 ns at the slow corner against 4 ns. At the fast corner only the half-period path misses.

## Fix

Not made. Sizing and threshold swaps can't recover a factor of two, so the RTL must change: NORM's arithmetic over
several cycles with registered steps, MIDDLE's division taken out of the cycle that reads the word, and the decoded
word given a whole period, which adds a cycle to the loop's latency and so changes the PI filter's gain analysis.
