# MIDDLE averaged across half a period

## Symptom

In the Icarus sweep of starting phases, lock_ss_n11 with the DCO's first edge at 750 ps never left MIDDLE: the level jumped to the wrong coarse code, and each attempt ran into MIDDLE's 256-cycle limit (model).

## Cause

The phase started just before half a reference period. There the TDC word carries the reference's falling edge, so the sign flips between late and early although the phase is 2 ns from the lock point. MIDDLE counted that flip as a crossing of the lock point and averaged the code over half a rotation.

## Fix

A crossing counts only when the phase passes through the TDC's window or the edge counter slips within three cycles of it, because the lock point lies 40 ps from the reference edge. A flip at half a period does neither. The same sweep then locked every phase at every corner and N, in at most 797 cycles.
