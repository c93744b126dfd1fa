# NORM runs out of cycles on a law far below the corners' gain

## Symptom

The model suite's case that reports a missed N takes the ss fit with its DCO gain k times 0.42, so that N = 10 and 11 can't be reached and N = 12 to 14 can. Once the coarse search decided its bits early, one of the 16 runs at N = 12 on seed 1 (phase 12) ended in cal_fail: in each of its three attempts the search ended on coarse 42, MIDDLE froze at middle 22, and NORM did not finish its legs within 224 cycles. With the search of six whole windows the same law had needed three attempts in one run at N = 12 (6.07 us), so NORM was already short of cycles there.

## Cause

NORM's 224-cycle limit was set on the corners' laws. A lower gain moves the phase more slowly at each of NORM's
fixed codes, so its legs take longer: with the limit out of the way, NORM's longest run on this law took 309 cycles.
The law's N = 10 and 11 had failed for the same reason, not for want of range. With the gain times 0.35 the band
no longer reaches N = 10, and every NORM finishes.

## Fix

NORM's limit is 384 cycles (note on NORM's limit without margin for a slower TDC). The law with the gain times 0.42
locks at every N and is a case of its own in `tests/suite_model.sh` (`lock_low_gain_norm`), and the case of a
missed first N takes the gain times 0.35.
