# CPU-tree test compared two runs of the work

## Symptom

The CI run of the commit that closed the coarse search that decides early (1824 s) failed in suite_common's case
`times_tree`: the bench shell counted 1.9 s of CPU against 1.514 s that bash's `time` gave for the same work. Every
other test passed; the nine earlier CI runs had passed the case.

## Cause

The case timed one run of its fixed loop under `time` and a second run under `lasma_cpu_figures`, and asked the two to
agree within 25%. A fixed count of loop steps still takes more CPU on a busy host (shared caches, a sibling hardware
thread, the clock), and under CI's other work the second run took 26% more than the first. The helper was right; the
test measured two different runs.

## Fix

The case now times the same processes twice, in one shell: `time` around the child and the grandchild, then
`lasma_cpu_figures` after them, so both read the same CPU. The bound is tighter (the tree within -5% and +10% of the
timed work, plus the shell's few milliseconds), which still fails a tree that misses the grandchild (half) or counts
it twice (double). It passed three times with twelve busy loops beside it on eight cores.
