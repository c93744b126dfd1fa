# NORM runs out of cycles on a law far below the corners' gain

## Symptom

The model suite's case that reports a missed N takes the ss fit with its DCO gain k times 0.42, so that N = 10 and 11 can't be reached and N = 12 to 14 can. Once the coarse search decided its bits early, one of the 16 runs at N = 12 on seed 1 (phase 12) ended in cal_fail: in each of its three attempts the search ended on coarse 42, MIDDLE froze at middle 22, and NORM did not finish its legs within 224 cycles. With the search of six whole windows the same law had needed three attempts in one run at N = 12 (6.07 us), so NORM was already short of cycles there.

## Cause

Not traced further. The law lies far outside the corners (the ss, tt and ff fits and the population's 1% in gain), and the search's new timing only moved the phase at which each attempt enters MIDDLE and NORM. NORM's 224-cycle limit was set on the corners' laws.

## Fix

None yet. The case stays in `tests/suite_model.sh` and prints as a listed miss, and the pending key norm-low-gain keeps it open.
