# TDC flips later in the loop deck than on its bench

## Symptom

In the loop bench at tt (schematic, run outside signoff), the model followed the transistor run within 0.1 ps for six cycles and then fell 0.9 ps behind it, 7.1% of the 12.47 ps step. At cycle 4 both runs stood about 8.8 ps late of flop 4's flip, past flop 5's flip 8.31 ps later on the TDC bench. The model decoded +3 there, and the logic on transistors decoded +1.

## Cause

The flip points come from the TDC bench, with 20 ps ramps through 100 Ω and a 0.5 ps step. In the loop deck the edges come from the receiver and the retiming flop, and the step is 2 ps. In a flip deck at a 2 ps step, flop 5 flipped between 43.72 and 44.12 ps against 43.34 ps at 0.5 ps, so about half of the shift is the step and the rest the edge shapes.

## Fix

None yet. The loop bench keeps the 2 ps step, which holds the bench within its CPU budget, and the model's agreement (7.1% at tt) stays well inside the 20% limit. Flip points taken with the loop's own edge drivers would bring the model closer.
