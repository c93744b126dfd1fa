# A MIDDLE that cannot freeze restarts the whole calibration

## Symptom

On a population of DCO laws around the committed fits, one run of 78720 restarted from RESET and locked at cycle 1388 (5.55 µs, over the specification's 4 µs): the ss fit with the DCO gain scaled by 1.003 and the law shifted by 3/4 of a coarse code, N = 14, starting phase 0, second set of seeds (model, `lasma_logic_bench --case population --wide` with the logic of commit 9ad846e). An earlier set of fits had shown the same on the ff fit scaled by 0.9985 at N = 10, where MIDDLE's first kick did not trap the phase near coarse 51 (5.8 µs). Those fits are no longer in the tree and that run was not repeated.

## Cause

MIDDLE trapped the phase within 50 cycles at coarse 2 and then held middle codes 19 and 20 in turn for 270 cycles. The lock point lay between them, and each moved the phase by 0.7 units a cycle or more, so neither hold met the freeze rule, and the try ran into MIDDLE's 320-cycle limit. The attempt then failed, and the next one repeated the 424 cycles of RESET and the search.

## Fix

A try that has not frozen within 256 cycles is retried once inside the same attempt. The second try runs from the held coarse code or from its neighbour on the level's side, where the lock point falls on another fraction of a middle code because a coarse step is not a whole number of middle codes. In the run above the second try moved to coarse 1, middle 46, froze 48 cycles later and locked at cycle 882. Over the same 78720 runs 15 retried, none restarted, and the slowest locked at cycle 959 (3.84 µs).
