# Frequency bias of the time step

## Symptom

The same code set read 2831 MHz with a 5 ps maximum step and 2822.5 MHz with 2.5 ps at tt, and single-cycle periods scattered by 1.5 MHz at 5 ps and 0.4 MHz at 2.5 ps.

## Cause

Trapezoidal integration shortens the simulated period by an amount that grows with the square of the step, about 0.7% at 50 steps a cycle. Two rows run with different steps can therefore differ by several megahertz for the same codes, which is more than a middle overlap at ff.

## Fix

The DCO bench takes each overflow from rows of one transient and one step. The slow coarse run measures (31,63,63) again, the fine run uses the middle run's step, and a row measured again replaces the earlier one. The middle run takes 100 steps a cycle to bring the scatter below 0.5 MHz. The absolute frequencies still read about 0.5% high, which the band ends carry as margin.
