# A slow MIDDLE try retried from scratch

## Symptom

With the first version of MIDDLE's retry, the logic bench's case law_offsets failed one check: on the ff fit with the DCO gain scaled by 1.003, N = 11, starting phase 10, lock came at cycle 1001 instead of within 1000 (model, `lasma_logic_bench --case law_offsets`). Before the retry the same run had locked in time at its first try.

## Cause

The run's first try needed more than 256 cycles to freeze. The retry gave it up at 256 and started the second try as the first one starts, at middle code 32 with the 32-code kick, so the second try spent 90 cycles trapping and averaging again around a level that the first try had already found.

## Fix

The second try keeps the level (moved by 26 codes with the coarse code, where it takes the neighbour) and starts with the 8-code kick, which widens to 32 codes when it does not trap the phase. The same run then froze 30 cycles into its second try and locked at cycle 912, and law_offsets passed every check. The limit is 256 cycles rather than the 240 first planned, because the model's longest try that froze took 240 cycles (ff, seed 25, N = 12, phase 2, `lasma_model lock --lock-seeds 1-64`), and that run is the lock_time row's worst at ff. A limit of 240 was not run.
