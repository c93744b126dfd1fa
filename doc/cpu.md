# CPU time of the sign-off

CI runs `signoff run signoff/lasma.toml` on a clean clone, with the project's tests beside it. signoff starts as
many bench runs (a bench at a corner) at once as the machine has cores, and gives each run one thread
(`OMP_NUM_THREADS=1`). Each bench therefore runs its own ngspice parts one after another under signoff
(`lasma_jobs` in benches/lib/common.sh), and a bench that `make` runs alone uses every core for them (`LASMA_JOBS`).
Every bench prints `cpu_tree_s`, the user and system CPU of its whole process tree, and `wall_s`, its wall time.

More runs than cores cost CPU, not only time. Before the benches kept to their thread budget, the dco bench at tt
took 637 CPU s in the CI run of 59ad4b3, where up to twenty ngspice runs shared eight cores, against 405 s alone
with its parts side by side and 385 s alone one after another (`signoff sim`, schematic). In the CI run of c9ddba7
it took 405 s.

## The cut, two whole CI runs

Each run is `bash .ci/run` with CI=true on a clean clone with an empty HOME, under `/usr/bin/time -v`, on the same
eight-core host, one after another.

| Run | Commit | Wall | User CPU | System CPU | CPU in all | Against 2e86722 |
|---|---|---|---|---|---|---|
| 1 | 2e86722 | 36.4 min | 14800 s | 138 s | 14938 s (249.0 min) | 100% |
| 2 | 59ad4b3 | 23.9 min | 10360 s | 136 s | 10496 s | not a measurement (below) |
| 3 | c9ddba7 | 29.1 min | 9260 s | 122 s | 9382 s (156.4 min) | 62.8% of run 1, 65.9% of run 4 |
| 4 | 2e86722 | 34.6 min | 14096 s | 131 s | 14227 s (237.1 min) | 100% of run 4; run 3 is 65.9% of it |

Run 2 failed: its model bench stopped at ss on a false operating point (design-failure note on the retiming flop's
sweep), so the bench at ss and the ring fault's reruns were left out of its CPU. Runs 3 and 4 ran back to back.
Every row that run 1 met is met in run 3. The figures that moved are the worst phase seed (2.02 against 2.88 ps,
as each seed draws onto other transistors), the model agreement at tt (3.94 against 2.86%) and lock from reset
(0.08 to 0.11 us later, on fits a few parts in a million apart); the note on the ring as fingers gives each. The cut comes from three changes: fingers in place of unit instances, which
halve the dco bench and take two fifths off the loop deck; the loop bench's flips searched to 1/4 ps; and the
benches' parts kept to signoff's thread budget.

## Each bench, CI run of c9ddba7

CPU and wall time a corner, in seconds, for tt, ss and ff. The time-out is signoff's, for one run of the bench at a
corner, and is at least 3.5 times the largest CPU a corner: twice that CPU on a host 1.74 times slower, the slowest
on record. A bench gets one core under signoff, so its wall time is its CPU.

| Bench | CPU a corner | Wall a corner | Time-out | 3.5 times the largest CPU | ngspice CPU a corner in run 1 |
|---|---|---|---|---|---|
| dco | 405, 394, 393 | 427, 413, 411 | 35 min | 23.6 min | 1061, 1049, 1067 |
| phase | ss: 468 | 487 | 35 min | 27.3 min | ss: 646 |
| loop | 624, 721, 619 | 646, 742, 643 | 50 min | 42.0 min | 1209, 1334, 1197 |
| settle | 479, 478, 458 | 503, 493, 476 | 40 min | 27.9 min | 535, 487, 501 |
| model | 409, 647, 409 | 383, 617, 386 | 45 min | 37.7 min | 481, 746, 472 |
| tdc | 190, 198, 187 | 195, 209, 201 | 20 min | 11.6 min | 211, 219, 206 |
| div | 152, 157, 149 | 156, 164, 149 | 20 min | 9.2 min | 267, 273, 264 |
| retime | 19, 20, 24 | 19, 20, 24 | 15 min | 1.4 min | 22, 22, 19 |
| refrx | 2, 2, 2 | 2, 2, 2 | 10 min | 0.1 min | 2, 2, 3 |
| logic (no corners) | 62 | 61 | 20 min | 3.6 min | |
| fault ring_pullup_flavour (model bench on the faulty ring) | 384, 627, 390 | 344, 606, 350 | 45 min | | |
| fault recentre_offset_sign (logic bench) | 86 | 71 | 20 min | | |

The model bench's wall time at tt and ff is below its CPU, since the model's bandwidth runs its five N in child
processes side by side. Run 1's column counts only each bench's ngspice runs, as its benches printed them (cpu_s).
In run 3 the benches took 7667 CPU s, the two faults 1487 s, and the build, the tests and signoff itself about
230 s. The ring fault reruns the model bench at every corner, since its row is lock_time, and costs 1401 CPU s, 15%
of the run.

The model bench's flip search is its largest part: 238, 471 and 230 CPU s at tt, ss and ff, against 180, 345 and
181 s for the loop bench's search to 1/4 ps. At ss the flops near a flip take longer than 100 ps to resolve, and
those runs go again with the long reads (the TDC flip record).

## What open work adds

| Work | CPU it adds, estimate |
|---|---|
| the logic's OpenROAD flow, one run with no corners | up to 10 min (the plan's budget, not measured) |
| the second circuit fault and the wire-load fault, each on a short ring bench of a few CPU minutes a corner, rerun at three corners | about 20 min for both |
| a coarse search that decides its bits early (lock margin) | a little less in the model's lock runs |
| make wires and the crossings | none in CI; they run outside it |

## Two cores

On two cores signoff runs two bench runs at once, each on its own core, so CI takes at least half its CPU. Run 3's
9382 s would take at least 78 minutes on two cores of this host, and about 90 with the work above, within CI's 120
minutes. A host 1.74 times slower needs at least 136 minutes for run 3 alone, so a two-core host of that speed
stays out of reach (pending key ci-two-cores). No run was made on two cores.
