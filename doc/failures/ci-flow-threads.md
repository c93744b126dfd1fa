# CI over its 45 minutes with the flow on one thread

## Symptom

The CI run of 88977c8 put the faults' reruns 43 minutes into the sign-off, and the CI run of dcfc76d took
50.9 minutes on eight cores, against 45. In the CI run of f8d4028 the flow bench logged "on 1 threads" although it
asked for two.

## Cause

signoff starts the bench runs in the order of the specification's rows, which puts the flow about ten minutes in,
and it starts the faults' reruns only when every bench has ended. On one thread the flow took 1964 s of wall time,
on two 1452 s, and in the CI run of dcfc76d every other bench had ended 14.5 minutes before it did, with six cores
idle. The fault phase then takes about 14.5 minutes, since signoff gives each of the four faults two cores and the
ring fault's three model bench runs go in two rounds.

In f8d4028 the bench capped its two threads at `nproc`, and GNU nproc answers OMP_NUM_THREADS, which signoff sets
to 1 for every run, so the cap was 1.

## Fix

The flow bench asks nproc for the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset, and runs the flow on every
core (LASMA_JOBS sets fewer). Its figures are the same on one, two and eight threads (route violations,
slacks, power and cells; doc/cpu.md), so the thread count moves its time and not its result. Alone on eight threads
it takes 609 s of wall time and 2655 CPU s; beside the other benches in the CI run of 75d8957 it took 887 s and
3222 CPU s, and its time-out is 3.5 times that CPU. That run took 41.8 minutes, with every figure as in the CI run of
dcfc76d.
