# MIDDLE slewed on the TDC's sign and overshot by a period

## Symptom

A first MIDDLE that ran a proportional-integral loop on the middle bank from the TDC's sign (saturated words as ±9) needed more than 400 cycles to settle at ss, N = 14. The search had left the DCO 3.4% fast, the integral slewed 0.45 codes a cycle for 60 cycles, and the phase ran a whole reference period out before the sign turned. This was a cycle-level prototype of the logic on the banks' capacitance law, run before the RTL was written (model).

## Cause

With the phase saturated the sign carries no size, so the integral can only slew. The phase error it gathers grows with the square of the landing error, and a sign that averages to zero over a slip cannot say which way the DCO is off.

## Fix

MIDDLE kicks the middle code 32 codes against the sign, which traps the phase at the lock point for any landing error up to a coarse step, and sets the level to the mean code over whole periods of the phase's movement, then repeats with an 8-code kick before holding the code to measure the drift. The Icarus cases lock_tt_n10 to lock_ff_n14 settle MIDDLE in at most 179 cycles over 16 starting phases (model).
