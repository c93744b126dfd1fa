# Lock on half the reference rate

## Symptom

With the DCO law moved so that its fastest code runs at 1.79 GHz, the logic calibrated at N = 14 and raised lock at 1.75 GHz, with one feedback edge every second reference cycle, where it should have ended in cal_fail. It held lock for the rest of the run (model, logic bench case cal_fail, variant half, on the tt, ss and ff fits in tests/cases/model). A fit with the law's slope tripled (band 0.46 to 1.85 GHz) locked the same way at N = 14 on all eight starting phases, 99 feedback edges in 200 reference cycles (model, tests/suite_logic.sh, unreachable_band_fails).

## Cause

The TDC word holds from one feedback edge to the next and is captured on every falling edge of clk_ref, so at half the rate each word is used twice. A feedback edge that lands in the TDC's range every second cycle therefore reads as in range every cycle. MIDDLE settles on it, and the lock detector looks only at the word. The coarse search ends on code 0 with a count of 32 against 64, and nothing rejects that count.

## Fix

Open in the logic. Lock, and the exit from MIDDLE, need the feedback edge counter to advance by exactly one a reference cycle, or the search must fail the attempt when its last count falls short by more than its resolution. The logic bench keeps the case (cal_fail, half), and its lock case checks the feedback edge count as well as the lock flag.
