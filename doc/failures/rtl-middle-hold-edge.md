# MIDDLE held from the edge of the window

## Symptom

With 0.3 ps of jitter, lock_ss_n10 and lock_ss_n11 at some starting phases cycled between CAPTURE and HOLD until MIDDLE's limit: each hold started at +3 or +5, measured a drift of a quarter unit a cycle, and left the window late before its eighth sample (Icarus, model).

## Cause

CAPTURE handed over on the first in-range sample, at the window's late edge. A drift smaller than the freeze threshold still carried the phase out of the window before the hold was long enough to freeze, and rounding kept the same middle code each time.

## Fix

CAPTURE hands over near the boundary (±3), and after a measured drift on the side that leaves room for it (−7 to −3 for a late drift, +1 to +5 for an early one). Holds then reach eight samples, and the sweeps at 0.3, 1 and 2.5 ps of jitter locked every phase.
