# The DCO law read one code set before it had settled

## Symptom

The DCO law's run measured its ten code sets in one transient: the coarse sweep 0, 12, 24, 36, 48, 63 (middle and
fine 32), then the middle and fine ends at coarse 17. Split into parts for speed, the law read the set 17 0 32 at
2.1853 GHz at ss, 0.85% above the 2.1668 GHz that the single run had read; every other set moved by under 0.01%
(schematic, `signoff sim signoff/lasma.toml model --corner ss` before and after).

## Cause

In the single run the set 17 0 32 came straight after 63 32 32: the coarse bank lost 46 codes and the middle bank
32 at once, and the hold skips only half a cycle before it measures. Runs of dco_codes.sh at ss (schematic, two
periods a hold) show the ring still moving then: the sets 63 32 32, 17 0 32, 17 0 32 read 0.927, 2.171 and
2.191 GHz; with six cycles of settle, 0.927, 2.190 and 2.191 GHz. The dco bench's own steps are smaller (a coarse
step with middle and fine at their ends, or a middle step with fine at its ends): at 1 and 4 cycles of settle the
same rows agree within 0.7 MHz, the scatter of a one-period reading at that step, against overlaps of 3 MHz and
more.

## Fix

benches/lib/dco_law.sh runs the law's sets in three parts side by side at the step of the whole list: the coarse
sweep in two halves of about equal length and the four sets at coarse 17 as the third. Each part starts from its
own start-up, so no set follows the jump from 63 to 17. The law bench's wall time at ss fell from 132 to 54 s
(CPU 141 s against 132). The fit moved k from 5.1377 to 5.1360 ps/fF and its residual from 1.00 to 1.14%, and
the model's codes for 3.0 GHz at ss from 6 26 39 to 6 27 35; the model rows stayed met (lock 2.91 us, jitter
2.86 ps at ss).
