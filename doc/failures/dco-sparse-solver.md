# DCO transient stalls on the kit buffer

## Symptom

The first DCO deck ran its first 1.4 ns in 10 s and then made no progress for ten minutes. The same deck with the eighteen BUFx2_ASAP7_75t_R bit drivers replaced by plain transistors ran to its end.

## Cause

The kit cell's extracted network holds resistors of a few hundredths of an ohm. With ngspice's default sparse solver, the time step collapsed near 1.42 ns at tt. `.option method=gear` and `.option rshunt` did not help.

## Fix

The DCO decks select KLU (`.option klu`), with which the same deck ran to its end in 11 s. They also set `abstol=1e-10`, which cuts the Newton iterations on those resistors. Note that KLU must not be used for `.noise`.
