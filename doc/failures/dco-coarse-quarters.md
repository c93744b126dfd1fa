# The slowest coarse quarter stopped on the supply's inductor

## Symptom

To cut CI time, the dco bench ran its coarse bank in four runs of sixteen codes instead of two of thirty-two, each at 50 steps a cycle of its own fastest code set (schematic, signoff sim of the dco bench at tt, in a copy of the tree). The slowest quarter (codes 48 to 63) took a 10.6 ps step and stopped at 7.5 ns with "Timestep too small; trouble with node vdda_l".

## Cause

The deck feeds the ring through 1 ohm and 0.1 nH into 20 pF, which rings at about 3.6 GHz. A coarse code change draws a step of current through that inductor, and at a 10.6 ps step the solver could not cut back through it. The slow half of the bank had run at 12 ps at ss in the CI run before, so the limit depends on where a code change falls, not on the step alone.

## Fix

None in the design: the coarse bank stays in two halves, whose steps had run at every corner. The four runs would have taken 17% fewer steps than the two (20.8 against 25.1 thousand at tt), and about 11% with the slow quarters held to the slow half's step, which did not justify a step closer to the solver's limit.
