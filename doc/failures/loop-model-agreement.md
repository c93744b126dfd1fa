# Model against transistors on the phase step at ff

## Symptom

In the loop bench at ff, the transistor loop's phase error after a step of 9.7 ps (error +3) fell by about 0.3 ps a
cycle from cycle 3 on, while the model's fell by 1.2 ps in each of cycles 4 and 5 before it slowed. The largest
difference was 2.2 ps at cycle 10, 22.9% of the step against the specification's 20% (loop bench sim run at ff,
ten-cycle deck at a 2 ps step with KLU, model on the same codes, gains and step).

## Cause

The model switches from the large-error gains to the small-signal gains when the TDC word leaves +3, at the flip
points that the tdc bench measured on its own deck. The transistor loop switched two cycles earlier, so its TDC
decided about 1 ps earlier against the pin crossings than the model's flips say. Part of that is the deck's time
step: the same run at a 1 ps step read 12.8% at ff and 4.7% at tt, but took 30.6 and 28.6 CPU minutes, over the
loop bench's 25-minute budget. The rest is the TDC's edges, which differ between the tdc bench's sources and
lasma_top's receiver and retiming flop.

## Fix

The last attempt below: flip points measured with the receiver and the retiming flop driving the TDC, at a time
step shown converged.

## Attempts

| Run | tt | ff | CPU a corner |
|---|---|---|---|
| 2 ps step with KLU, flips from the tdc bench with 20 ps ramps | not run | 22.9% | 14.6 min at ff |
| 1 ps step, flips from the tdc bench | 4.7% | 12.8% | 28.6 and 30.6 min |
| tdc bench driving start and stop with 7 and 10 ps ramps, as fast as the loop deck's edges | lock offset 36.21 ps against 35.03, taps unchanged, no sign error | 15.1% | 21.3 min at ff |
| flips from the model bench's flips part, lasma_detector driven by a reference source and p45 replayed from the ring run, 0.5 ps step (signoff sim at c481c83) | 2.88%, lock offset 35.80 ps | 6.12%, 6.61% at 2x wires, 1.84% at a 1 ps step | 20.4 min at tt, 20.0 at ff |

In the loop deck at tt, ref_clk and fb_clk rise in 4.3 and 6.2 ps from 20 to 80%, while the tdc bench drove its
pins with 20 ps ramps. With 7 and 10 ps ramps every flip point moved 1.0 to 1.4 ps later, and the loop bench's sim run
at ff (2 ps step with KLU, schematic) then read 15.1%, within the specification's 20%. The TDC bench keeps these ramps
(see the note on the TDC bench's edges); the tt and ss figures of the same change are in the README's results, from
the whole CI run.

With its own drivers the TDC's flop 4 flips 0.44 ps earlier at tt and 1.32 ps earlier at ss than with the ramps,
and 0.13 ps later at ff. At ff the model still keeps the large-error gains one cycle longer than the transistors
(from cycle 5 to 6 its phase error falls by 0.91 ps, the transistors' by 0.33 ps), and the largest difference is
0.59 ps at cycle 8. In the loop bench at a 1 ps step (`signoff sim` of c481c83 with `LASMA_LOOP_STEP=1e-12`) the transistors' error also falls by about
1 ps a cycle up to cycle 6, and the difference is 1.84%, so most of what remains at 2 ps is the loop deck's own step.
The agreement at ss, 8.3% on the ramp-driven flips, reads 0.88%.
