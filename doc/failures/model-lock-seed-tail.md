# Lock from reset judged on one seed

## Symptom

The lock_time row was met with seed 1 alone, but other seeds lock later on the same fits. On the committed corner fits, seed 1 reads 3.04, 3.24 and 3.46 µs at tt, ss and ff, while the worst of seeds 1 to 64 reads 3.24, 3.50 and 3.65 µs (model, `lasma_model lock --lock-seeds 1-64` at commit 2e51e81). At ff, 29 of the 64 seeds have a run later than 3.2 µs, so less than a fifth of the 4 µs bound is left.

## Cause

The noise sources are drawn afresh for each seed, and the length of MIDDLE and NORM depends on where the phase sits when the coarse search ends. The tail of 80 runs is set by one or two runs, and it moves by up to 0.64 µs from seed to seed. In the worst run at ff (seed 26, N = 13, phase 9) MIDDLE took 310 of its 320 allowed cycles, and at ss (seed 7, N = 12, phase 4) 255. COARSE takes 409 cycles in every run.

## Fix

The row's figure is now the worst over seeds 1 to 64, with the spread and the worst run's cycles in each state printed beside it. The margin itself is not mended: the worst runs point at MIDDLE's length, and a shorter lock needs fewer cycles in COARSE, MIDDLE or NORM.
