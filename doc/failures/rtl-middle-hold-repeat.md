# MIDDLE repeats a hold half a code from the lock point

## Symptom

A change to the DCO law's measurement moved the fitted gain at ss by 0.03%, and the model's lock time there rose from 2.94 to 5.38 µs, over the specification's 4 µs (model bench at ss, signoff sim in a copy of the tree). At N = 11, starting phase 9, MIDDLE held middle code 35 again and again for 256 cycles, hit its limit, and calibration restarted. The same logic on each corner's fit with the DCO gain scaled by 0.996 to 1.004 (17 scales, two sets of fits, 102 fits in all) restarted on 10 of them (model, lock time worst of N = 10 to 14 and 16 phases).

## Cause

With the lock point about half a middle code from the held code, each hold left the window after four or five samples with a change of two units. Over four samples that is half a code, and the rounded level came back onto the held code, so the next hold started from the same code and the same phase, and read the same.

## Fix

A step that rounds back onto the held code for the second hold running now moves a whole code in the direction of the drift. MIDDLE's cycle limit rose from 256 to 320, so a slow settle costs 64 cycles before a restart costs a whole attempt. On the same 102 fits one still restarted (ff, gain ×0.9985, N = 10, 5.8 µs): there MIDDLE's first kick never trapped the phase near coarse 51, and the second attempt locked. That case is open in signoff/pending. The logic bench case law_offsets locks from reset on each committed fit with the gain scaled by 0.997 to 1.003 at 16 phases and needs every run to lock at its first attempt; on the fits from the changed law measurement it failed two of its checks before the fix.

Two other ways to settle faster were tried and dropped. Requiring the step's change over four samples to move a whole code froze one run at a middle code with 16.2 fine codes of drift, past the quarter of the fine span, and holds of ten and five samples instead of eight and four restarted at ss, N = 14, where a middle code moves the phase by 1.3 units a cycle and neither neighbour read a change under six. The changed law measurement itself (one period a hold, read from a probe that crossed mid-rail four times a cycle) was reverted, since on its fits the freeze rule left 16.2 fine codes of drift at tt, N = 10 with the old logic as well; that margin is open in signoff/pending.
