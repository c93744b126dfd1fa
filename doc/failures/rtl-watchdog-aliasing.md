# Reference watchdog fired with the reference running

## Symptom

lock_ss_n11 and lock_ss_n12 never left RESET in Icarus: ref_lost rose while clk_ref ran, and the sequencer held the loop in RESET (model).

## Cause

The first watchdog sampled a toggle flop of clk_ref on clk_fb. At coarse 32 the ss DCO divided by 11 or 12 runs near 140 MHz, below twice the toggle's 125 MHz, so the sampled toggle aliased and stood still for four feedback edges.

## Fix

clk_ref runs a 4-bit Gray count that clk_fb samples through two flops. A 4-bit count cannot alias while the feedback clock runs above a sixteenth of the reference rate, which every code of the band does. Both cases then locked, and the reference_lost case still sees ref_lost on the sixth feedback edge after the reference stops.
