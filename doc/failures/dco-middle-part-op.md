# A middle part of the dco bench found no operating point at ff

## Symptom

In the CI run of 3b0a8bb the dco bench stopped at ff with "a DCO run failed". The second of its four middle parts,
whose first code set is coarse 28, middle 16, fine 63, ended before its first time point with "Transient op
failed, timestep too small" after singular-matrix warnings inside a main unit of the ring and a bit driver. The
other parts, and the same rows in the single middle run of the bench before it was split, had started from an
operating point at every corner.

## Cause

The deck solves an operating point with only two ring nodes set by .ic, and at that code set and corner neither
gmin nor source stepping converged. Which code set a transient starts from is new with the split, and the failure
depends on that code set, not on the ring's structure.

## Fix

benches/dco_codes.sh runs a deck whose operating point fails once more with uic and the supply set in its .ic
line. ngspice exits with 1 on that failure, which under the script's `set -e` had ended the first version of this
retry before it could run (the next CI run stopped at the same part in the same way), so the first run's status is
now left to the run check. The ring then starts from the same differential kick, and its first hold begins after six cycles and half a
nanosecond, as before. A deck whose operating point converges runs exactly as before, so the DCO law and the
other rows are unchanged.
