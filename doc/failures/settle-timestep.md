# Settling run stopped at the first reference edge

## Symptom

The settling deck stopped at 1.075 ns with "Timestep too small" when its largest step was 10 ps (and 6 ps), just as the first reference edge reached the receiver.

## Cause

Between edges the solver grows its step to the largest allowed. From 6 ps or more it could not cut back fast enough through the receiver's and the TDC's first edge with the kit's models.

## Fix

The largest step is 2 ps. A 323 ns settling run at tt then took 5.4 CPU minutes, and 4 ps also ran, so 2 ps leaves margin for the slow corner.

A later attempt to cut CI time ran the settling deck at 4 ps at tt (schematic, signoff sim in a copy of the tree): it ran to its end and met the settle row, but the co-simulation logged 13 time reversals, the largest 1.21 ps, over the 1 ps that the benches accept (see the loop's time-reversal note). The step stays 2 ps.
