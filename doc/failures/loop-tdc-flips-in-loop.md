# TDC flips later in the loop deck than on its bench

## Symptom

In the loop bench at tt (schematic, run outside signoff), the model followed the transistor run within 0.1 ps for six cycles and then fell 0.9 ps behind it, 7.1% of the 12.47 ps step. At cycle 4 both runs stood about 8.8 ps late of flop 4's flip, past flop 5's flip 8.31 ps later on the TDC bench. The model decoded +3 there, and the logic on transistors decoded +1.

## Cause

The flip points came from the TDC bench, with 20 ps ramps and a 0.5 ps step. In the loop deck the edges are faster (see the note on the TDC bench's edges) and the step is 2 ps. In a flip deck at a 2 ps step, flop 5 flipped between 43.72 and 44.12 ps against 43.34 ps at 0.5 ps, so the step moves the flips by about half a picosecond.

## Fix

The TDC bench now drives its pins with ramps as fast as the loop's edges. The loop bench keeps the 2 ps step, which holds it within its CPU budget. A run of the loop deck at 1 ps gave 4.7% at tt and 12.8% at ff with the old flip points, against 7.1% and 22.9% at 2 ps, and took about 10 CPU minutes more.

The model's flips now come from the model bench's flips part, which drives the TDC through the receiver and the
retiming flop at a 0.5 ps step shown converged (the TDC flip record). The loop bench at 2 ps then read 2.88, 0.88
and 6.12% at tt, ss and ff, and 1.84% at ff at 1 ps (signoff sim runs of c481c83).
