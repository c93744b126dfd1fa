# A carry inside the loop bench's phase step

## Symptom

At ss the DCO law's codes for 3.0 GHz, 6 27 35, read 3.0045 GHz in the law check at the loop's 2 ps step, and the
bench placed the lock point at fine 56. The logic's first update carried to middle 28, fine 35, and the model
comparison read 16.7% against 1.4% in the run before (loop bench, CI run of cf2eb46, model and schematic).

## Cause

TRACK steps the middle bank when its integrator leaves fine 16 to 47. The law check accepted any lock point from
fine 2 to 61, so the run began outside that half. A preset run skips NORM, so the carry used the reset ratio of 16
fine codes, and the comparison judged the carry instead of the filter. Moving the middle code after the check would
have left the model's frequency, the gains and the lock-point arithmetic one middle step off.

## Fix

The law's codes are kept only when the check puts the lock point at fine 18 to 45. Otherwise the middle code steps
one towards it, the fine code moves to the lock point that the law's middle gain predicts, and the new codes are
checked on transistors again, up to three steps. The codes file, the gains, the probe and the model's frequency all
come from the codes that run. The probe fails outside the same window, and the step run prints its coarse and middle
code changes and fails on any.

In a `signoff sim` run of the loop bench at ss on b959538 (schematic, model for the comparison), the check read
6 27 35 at 3.00452 GHz with the lock point at fine 55.1, stepped to 6 28 35 (3.00033 GHz, lock point 36.6), and the
probe placed it at fine 36.36. The step run changed neither code. The comparison read 13.05%, not the 1.4% of the run
before. In that run the model's TDC word left +3 one cycle before the transistor loop's (the transistor error read
+3 at 8.66 ps, the model's +1 at 8.89 ps), so the rest of the difference lies in the model's flip points.

The same bench on b959538 at tt (schematic) stepped twice: the law's codes 17 37 34 put the lock point at fine 83.2,
17 38 63 at 65.8 and 17 39 44 at 43.96, and the probe placed it at fine 43.63. The comparison read 3.54% with no code
change. At ff the law's codes 37 31 29 were kept at the first check (lock point 18.4, probe 19.15), and the run read
15.71% with no code change.
