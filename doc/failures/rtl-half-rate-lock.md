# Lock at half the feedback rate

## Symptom

With a DCO whose band holds only half of N·fref at N = 14, the logic calibrated and raised lock with one feedback edge every second reference cycle, and held it, instead of ending in cal_fail (model, logic bench case cal_fail, variant half, on the tt, ss and ff fits in tests/cases/model).

## Cause

The TDC word holds from one feedback edge to the next and is captured on every falling edge of clk_ref, so at half the rate each word is used twice and an edge that lands in the TDC's range reads in range every cycle. MIDDLE froze on it and the lock detector, which looked only at the word, counted it. The search had ended on coarse 0 with a last count of 32 against 64, and nothing refused that count.

## Fix

A last search count below 56 fails the attempt at the end of COARSE, MIDDLE freezes only when every held cycle brought exactly one feedback edge, and a TRACK cycle counts towards lock only with exactly one edge. Each of the three alone turned the case into cal_fail (at 1276, 2047 and about 3600 cycles), and with all three it ends at 1276 cycles at every corner. The co-simulation boot had asserted reset at time zero, which the feedback edge counter missed in Icarus, so its count stayed unknown and the lock check of tests/suite_rtl.sh never saw lock; the boot now asserts reset one step later.
