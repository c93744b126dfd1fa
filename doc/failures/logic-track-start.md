# TRACK starts up to 4.5 fine codes from its settled code

## Symptom

With MIDDLE frozen at drifts up to 14.5 fine codes (a quarter of the fine span is 16), the integrator at the first TRACK cycle lay up to 4.1 fine codes (tt), 4.5 (ss) and 4.2 (ff) from the mean fine code over the 128 cycles after lock, against about 3 that the gain normalisation is meant to leave. Every run still locked, within 824 cycles (model, logic bench case middle_drift_freeze, 16 middle offsets at N = 10 and 14, on the fits in tests/cases/model).

## Cause

NORM hands TRACK a single sample of its fast loop's integrator, taken at cycle 61 of its schedule, and moves the middle code and the integrator by the nominal ratio of 16 fine codes when it re-centres. In the runs that miss, the fast loop was still slewing at that sample (error +1 or +3 for 10 to 20 cycles in a row, the integrator moving 0.4 code a cycle), or NORM had re-centred from the frozen middle code with a ratio 2.5 codes short of the law's 18.5.

## Fix

Open in the logic. The logic bench keeps the check at 3 fine codes.
