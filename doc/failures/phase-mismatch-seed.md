# Mismatch draws that ignored the sample's seed

## Symptom

A probe deck with delvtrand={agauss(0,0.02,1)} on each device line drew different offsets on every instance, but the same offsets for every seed: `set rndseed=7` and `set rndseed=8` in .spiceinit printed identical values of @n.x1.x0.nn[delvtrand] and the rest (ngspice 45, ASAP7 BSIM-CMG through OSDI, seven devices in nested subcircuits).

## Cause

The deck held `.option seed=1`, as the corner header from signoff does. That option sets the generator before the subcircuits are expanded, so rndseed never took effect. With two seed options in one deck, ngspice keeps the first that it reads and warns "Multiple 'option seed=val|random' found!". It also refuses `.option seed=0` with "Cannot convert 'option seed=0' to seed value, skipped!", a warning only, which would leave the header's seed in place.

## Fix

The phase bench writes `.option seed=K` for samples 1 to 30 on the line after the title, before it includes the header. The zero-offset sample has no seed option and a mismatch scale of 0. Every run lists its deck expanded, with each transistor's fins and offset. The bench fails when the zero-offset sample has any offset other than zero, when two mismatch draws are equal, or when the draws divided by each transistor's own sigma do not have an rms of 1 within four standard errors, for each fin count and for all together. It also parses sample 1 a second time and fails unless the same offsets come back.
