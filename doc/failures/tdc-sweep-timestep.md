# A 5 ps maximum step moves the sweep's decisions

## Symptom

In the first tt run of the reference-period sweep, three words near the rising edge disagreed with the flip points found by the short runs: at 51.95 ps the sweep read 00111111 where flop 6 had flipped at 48.75 ps, an error of about 3 ps.

## Cause

The sweep transient ran with a 5 ps maximum step to save CPU time. The flops decide within a few picoseconds of the foot falling, and truncation-error control alone did not keep the step small enough there. `.option trtol` at 1 or 2 changed nothing.

## Fix

A 1 ps maximum step in the sweep. The same words then agreed with the flip points, while a 2 ps step still missed one word 0.35 ps from a flip point. The sweep costs about 160 s of CPU at tt instead of about 45 s.
