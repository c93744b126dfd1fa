# Settling run stopped at the first reference edge

## Symptom

The settling deck stopped at 1.075 ns with "Timestep too small" when its largest step was 10 ps (and 6 ps), just as the first reference edge reached the receiver.

## Cause

Between edges the solver grows its step to the largest allowed. From 6 ps or more it could not cut back fast enough through the receiver's and the TDC's first edge with the kit's models.

## Fix

The largest step is 2 ps. A 323 ns settling run at tt then took 5.4 CPU minutes, and 4 ps also ran, so 2 ps leaves margin for the slow corner.
