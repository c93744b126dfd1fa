# Settling run ended before lock was said

## Symptom

In the CI run of 0c5704b the settle row read 1 at every corner, but the logic's lock flag never rose at tt in the
80-cycle run, and it rose 284 ns after the reference started at ss and 292 ns at ff, near cycles 71 and 74. The row
judged the DCO's mean frequency and the TDC words over the last 20 cycles and never read the flag, so a run that
had not said lock, or one about to lose it, still met the row.

## Cause

The run was sized to reach the frequency and phase, not the lock detector's 32 qualifying cycles. At tt the flag
was late for another reason as well: the co-simulation dropped three reference edges at cycles 60 to 62, which
cleared the lock count (design-failure note "Settling run: reference edges lost in the co-simulation"). A rerun of
the old bench at tt (signoff sim, schematic, 80 cycles) showed the same log gap and ended with the flag low.

## Fix

The run lasts 100 reference cycles, so its judged window (cycles 81 to 100) starts 12 cycles after the latest rise of the flag measured at any corner (cycle 69 at tt and ss in 115-cycle runs), and the row also needs the lock flag high and the logic in TRACK in every one
of the last 20, read from the logic's cycle log by lasma_meas locklog, which refuses a log that skips a cycle or
ends early. The bench prints the flag's rise (cycle and ns), the cycles of the window with the flag low and the
cycles out of TRACK. At tt the flag then rose at cycle 69 (276 ns) and held to the end of the run.
