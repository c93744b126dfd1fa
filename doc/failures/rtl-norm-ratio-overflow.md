# NORM's ratio step wrapped the integrator

## Symptom

lock_ff_n12 failed its first attempt: in NORM the fine integrator jumped from 52 to 2 codes when the middle code stepped down, and the sweep then never saw the phase reach the early end (Icarus, model).

## Cause

MIDDLE had frozen a code that needed a fine integrator of 50, and NORM loaded the average plus the nominal ratio of 16 codes into the 18-bit integrator, which wrapped. The centring check also let the integrator start the sweep at its rail, so the sweep's low code could not move the phase.

## Fix

The ratio steps clamp to the bank, a railed side takes the other side's ratio, and NORM re-centres the middle code whenever the integrator is outside 16 to 47 before the averages and before the sweep. MIDDLE's freeze was tightened at the same time (four held samples must not move at all). The case then locked at the first attempt.
