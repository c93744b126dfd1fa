# Loop codes picked at the wrong time step

## Symptom

Codes that read 3000.3 MHz in the DCO search ran at 2981 MHz in the loop deck at tt, about 0.6% slow, far outside the fine bank.

## Cause

The search ran at 50 steps a cycle (about 6 ps) and the loop runs at 1 ps. Trapezoidal integration reads a ring fast by an amount that grows with the square of the step, so the two runs disagree by many middle codes.

## Fix

The search measures one middle code again at the loop's step, scales its target by the ratio, picks the middle code again, and measures the fine codes and the final check at the loop's step. The chosen codes then read 2999.98 MHz at 1 ps.
