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

## The coarse search and the node-noise deck, three more whole CI runs

| Run | Commit | Wall | User CPU | System CPU | CPU in all | Against run 6 |
|---|---|---|---|---|---|---|
| 5 | 656a484 | 31.0 min | 10216 s | 148 s | 10364 s | 108.2% |
| 6 | 229fd05 | 29.7 min | 9444 s | 132 s | 9576 s | 100% |
| 7 | 4d94ae0 | 31.8 min | 10089 s | 150 s | 10238 s | 106.9% |
| 8 | 8449e9c | 32.9 min | 10246 s | 151 s | 10398 s | 108.6% |
| 9 | d4cf21a | 32.3 min | 10338 s | 158 s | 10496 s | 109.6% |
| 10 | 0ca50c1 | 27.4 min | 8533 s | 129 s | 8661 s | 90.4% |
| 11 | 6dccd55 | 28.4 min | 8035 s | 127 s | 8162 s | 85.2% |

Run 6 is the commit before the coarse search that decides early and the node-noise deck of the whole DCO, run right
after run 5 on the same host. Run 7 adds the node-noise deck's start at gmin stepping and docs, and run 8 the model
bench's longer time-out and docs, and run 9 a logic-bench cleanup and docs, each with every figure as in run 7.
Run 10 changes two tests of the bench helpers over run 9 (design-failure note on the CPU-tree test) and has every
worst figure of run 7; every bench took 12% to 25% less CPU a corner than in run 9 (dco 371 to 387 s, loop 556 to
642 s, model 378 to 611 s), so its host ran faster, and it sets no new largest CPU a corner. The host's speed
moved more between these runs than the work did. Run 11 adds NORM's 384-cycle limit, which moves no figure at the
corners, the wire-load check with its planted fault (the fault's rerun is a copy of the tree and the check, a few
seconds), and the tests of the wire-load check and of the crossings report (under 2 s); every worst figure is that
of run 7, and no bench set a new largest CPU a corner. The dco, phase, loop, settle and tdc benches, which this work does
not touch, took 6298 CPU s in run 5, 5584 s in run 6 and 5926 s in run 7, up to 12.8% apart.

The work's own cost was therefore measured on its parts. The node-noise decks of the whole DCO take 23.2 s of
ngspice CPU at tt alone on the host (`signoff sim signoff/lasma.toml model --corner tt` at fe22634), and 31.7,
38.6 and 39.7 s at tt, ss and ff under run 7's load, against about 1 s for the stage that the bench built before.
The bench's own tools around them add about 8 s a corner. `lasma_model figures` takes 64.8 CPU s at tt on the
committed fit against 68.5 s with the search of six whole windows, since every calibration ends its search sooner.
The model bench runs six times in CI with the ring fault's reruns, so the work adds about 6 × (23 + 8 − 4) = 160 s
on an unloaded host, 1.7% of run 6. No cut elsewhere that keeps every measurement as it is was found. Two were
tried and not taken: 32 bias points instead of 64 in the node-noise deck (half its CPU, with the white noise
0.023 dB lower at tt, which would lower the jitter on paper), and the flip decks started at gmin stepping (no
saving, since their direct iteration converges).

## The flow and the fourth fault, CI runs of dcfc76d, 75d8957 and e93f421

| Run | Commit | Wall | User CPU | System CPU | CPU in all |
|---|---|---|---|---|---|
| 12 | 88977c8 | not whole: the machine stopped at about 50 minutes | | | |
| 13 | f8d4028 | stopped by hand after 15 minutes, since its flow ran on one thread (below) | | | |
| 14 | dcfc76d | 50.9 min | 13182 s | 317 s | 13498 s |
| 15 | 75d8957 | 41.8 min | 14004 s | 331 s | 14335 s |
| 16 | e93f421 | 37.6 min | 12863 s | 299 s | 13163 s |

These runs add the flow bench and the divider fault (div_stack_order). Run 12 reached its faults, and every bench
printed its figures (its flow on one thread: 1950.6 CPU s and 1964 s of wall time over its tree, with the same
slacks, power and cells as runs 14 and after), but its logs were lost with the machine, so it has no row of figures
below. Its flow started about ten minutes into the sign-off, signoff starts the bench runs in the order of the
specification's rows, and the faults' reruns start only when every bench has ended, so the flow on one thread put
the faults 43 minutes in. The flow bench then took two threads; under signoff, nproc answers the OMP_NUM_THREADS of 1
that signoff sets, so run 13 still ran the flow on one thread and was stopped. Run 14 ran it on two: every other
bench had ended 20.7 minutes into the sign-off, the flow ended at 35.2 minutes, alone on two of the eight cores for
its last 14.5, and the faults took another 14.5 minutes. signoff gives each of the four faults two cores, so the
ring fault's three model bench runs take two rounds (tt and ff side by side, 437 s, then ss, 700 s), and the fault
phase cannot be shorter than that.

The flow's figures are the same on one, two and eight threads: route violations 0, setup slacks 0.1437 and 0.4790 ns,
hold slacks 0.0637 and 0.0192 ns, typical setup slack 0.3595 ns, 3.2219 mW and 13767 cells, in run 12 (one thread),
run 14 (two) and `make flow` at dcfc76d alone on eight (2655 CPU s, 609 s wall, 1868 CPU s of it in detailed
routing on two threads in run 14), and in run 15 on eight. The flow bench therefore takes every core: under signoff
it shares them with the other runs until they end, and then has the machine alone.

Run 15, with the flow on every core, took 41.8 minutes and gave every figure of run 14 again (spec/values.csv the
same line for line) and caught the same four faults. The flow started 11.7 minutes into the sign-off and ended at
26.4 minutes, 2.9 minutes after the last other bench, and the faults took 14.1 minutes. Its eight threads beside
eight single-thread runs cost CPU: the flow took 3222 CPU s (887 s wall) against 2655 s alone, and the benches that
ran beside it took more wall time than CPU (tdc 304 s wall on 219 s CPU at tt, div 267 on 173 s), so run 15's CPU is
837 s above run 14's. Its time-out is 190 minutes, 3.5 times those 3222 s. Run 16 takes the flow's thread count
from the benches' shared budget helper, with the same count; it took 37.6 minutes and 13163 CPU s, every figure as
in runs 14 and 15, the same four faults caught, and no bench or fault above its largest CPU a corner before (the flow
2949 s, 804 s wall), so its host ran faster than that of run 15.

CI's CPU grew from 10496 s (run 9) to 13498 s (run 14): the flow adds 2517 s and the divider fault 523 s. The
other benches took 8366 s against 8453 s in run 9, the ring and logic faults 1788 s as in run 9, and the build,
the tests and signoff itself about 304 s. The architecture plan's budget for the flow, up to
10 minutes, was wrong by four times (changes to the plan, CPU and time-outs). No cut elsewhere that keeps every
measurement was found in this work; the model bench's flip search (about 500 CPU s a corner) and the ring fault's
three reruns of the model bench (1680 CPU s) are its largest parts, and the ring fault stays on lock_time (design
review, H4).

## The dither in the transistor runs, CI run of acc2a0a

| Run | Commit | Wall | User CPU | System CPU | CPU in all |
|---|---|---|---|---|---|
| 17 | acc2a0a | 100.7 min | 23998 s | 404 s | 24402 s |

Run 17 sets the logic's dither on in the loop and settle benches, which changes no deck's length. It ran under nice
19 beside the track bench at ss and ff (`make track`, four ngspice runs for its first hour and two after). Every bench
took 1.6 to 2.2 times its CPU a corner of run 16 (dco 738 to 760 s against 419 to 432 s, loop 1138 to 1315 s against
634 to 725 s, model 819 to 1371 s against 423 to 692 s, flow 5471 s against 2949 s), and the model bench at ss ended
44.6 minutes into its 50-minute time-out. Every figure of the other benches is that of run 16, its four faults were
caught as in run 16, and `make test` passed.

Run 18, on a clean clone of 872fb7f with the machine to itself, gave the same CPU a corner as run 17 for every bench
that had ended when this was written (dco 748 to 775 s, phase 852 s, loop 1125 to 1295 s, settle 803 to 846 s,
model 768 and 837 s at tt and ff, tdc 350 and 363 s at tt and ss), so the load beside run 17 was not the cause: this
host runs these benches about 1.8 times slower than that of run 16, as the known spread of hosts here allows. Run 18
had not ended when this was written, and its wall time, its total CPU, its faults and its remaining benches are not
recorded. The time-outs are now at least 3.5 times the largest CPU a corner of runs 5 to 18: dco 46, phase 50, loop
77, settle 54, model 80, tdc 25 and div 22 minutes, and the flow 320 minutes, 3.5 times its 5471 s of run 17, which
is more than CI's own 120 minutes. The ring fault's model bench reruns (750 to 1165 s in run 17) and the divider
fault's div bench (226 to 321 s) stay within the model's and the div bench's time-outs. At this host's speed CI's
CPU is about 24400 s, so CI on two cores of it needs at least 203 minutes (pending key ci-two-cores).

## Each bench, CI runs of d4cf21a, 0ca50c1, 6dccd55, dcfc76d, 75d8957 and e93f421

CPU and wall time a corner, in seconds, for tt, ss and ff, in runs 9 to 11 and 14 to 16, runs 10, 11 and 14 to 16 read
from the last figures of each bench's command log, the faults' reruns among them. The time-out is signoff's, for one run of
the bench at a corner, and is at least 3.5 times the largest CPU a corner in runs 5 to 16: twice that CPU on a host
1.74 times slower, the slowest on record. A bench gets one core under signoff, so its wall time is its CPU; the flow
alone takes more threads, and its time-out is 3.5 times its CPU over all of them.

| Bench | CPU a corner, run 9 | Wall a corner, run 9 | CPU a corner, run 10 | CPU a corner, run 11 | CPU a corner, run 14 | CPU a corner, run 15 | CPU a corner, run 16 | Largest CPU a corner, runs 5 to 16 | Time-out | 3.5 times that CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| dco | 435, 411, 438 | 455, 430, 458 | 378, 371, 387 | 323, 322, 325 | 425, 408, 420 | 440, 485, 437 | 422, 419, 432 | 485 | 35 min | 28.3 min |
| phase | ss: 500 | 520 | ss: 437 | ss: 371 | ss: 503 | ss: 540 | ss: 480 | 564 | 35 min | 32.9 min |
| loop | 647, 766, 655 | 668, 791, 680 | 556, 642, 571 | 499, 580, 503 | 663, 769, 651 | 708, 772, 698 | 655, 725, 634 | 787 | 50 min | 45.9 min |
| settle | 477, 535, 511 | 502, 547, 524 | 447, 411, 394 | 402, 405, 389 | 486, 518, 510 | 509, 500, 488 | 494, 475, 451 | 535 | 40 min | 31.2 min |
| model | 490, 737, 509 | 454, 703, 490 | 378, 611, 385 | 376, 608, 383 | 485, 765, 499 | 467, 767, 478 | 436, 692, 423 | 771 | 50 min | 45.0 min |
| tdc | 244, 241, 230 | 253, 249, 243 | 168, 169, 159 | 170, 172, 161 | 231, 229, 199 | 219, 223, 206 | 193, 191, 195 | 244 | 20 min | 14.2 min |
| div | 160, 167, 157 | 166, 172, 163 | 135, 139, 132 | 136, 139, 132 | 152, 160, 149 | 173, 180, 158 | 166, 177, 164 | 180 | 20 min | 10.5 min |
| retime | 21, 23, 21 | 25, 28, 22 | 17, 17, 17 | 17, 17, 17 | 19, 19, 17 | 19, 21, 21 | 22, 20, 20 | 26 | 15 min | 1.5 min |
| refrx | 4, 4, 3 | 3, 4, 3 | 2, 2, 2 | 2, 2, 2 | 4, 2, 3 | 3, 3, 2 | 2, 2, 2 | 4 | 10 min | 0.2 min |
| logic (no corners) | 69 | 68 | 56 | 56 | 79 | 71 | 73 | 80 | 20 min | 4.7 min |
| flow (no corners; every core from run 15, two threads in run 14, one in run 12) |  |  |  |  | 2517 (1452 s wall) | 3222 (887 s wall) | 2949 (804 s wall) | 3222 | 190 min | 187.9 min |
| fault ring_pullup_flavour (model bench on the faulty ring) | 482, 713, 491 | 443, 692, 448 | 382, 588, 388 | 380, 586, 413 | 483, 722, 475 | 466, 706, 462 | 416, 615, 395 | 769 | 50 min | 44.9 min |
| fault recentre_offset_sign (logic bench) | 102 | 86 | 81 | 80 | 108 | 99 | 87 | 108 | 20 min | 6.3 min |
| fault div_stack_order (div bench on the faulty divider) |  |  |  |  | 167, 177, 179 | 161, 165, 157 | 146, 153, 149 | 179 | 20 min | 10.4 min |
| fault wire_load_copied_net (make wire-check on the copy, no simulation) |  |  |  | not timed | not timed | not timed | not timed |  | signoff's own |  |

The model bench's wall time at tt and ff is below its CPU, since the model's bandwidth runs its five N in child
processes side by side. In run 9 the benches took 8453 CPU s, the two faults 1788 s, and the build, the tests and
signoff itself about 255 s. The model bench at ss reached 771 s in run 7 (705 s in run 5 and 682 s in run 6), which
put 3.5 times its CPU at the 45 minutes that it had, so its time-out is now 50 minutes. The ring fault reruns the
model bench at every corner, since its row is lock_time, and costs 1686 CPU s in run 9, 16% of the run.

The model bench's flip search is its largest part: 526 CPU s at ss in run 7. At ss the flops near a flip take
longer than 100 ps to resolve, and those runs go again with the long reads (the TDC flip record).

The per-bench CPU of the CI run of c9ddba7 and the ngspice CPU of run 1 are in this file's history.

## What open work adds

| Work | CPU it adds, estimate |
|---|---|
| the logic's OpenROAD flow, one run with no corners | measured: 2517 CPU s in run 14 (the plan's budget was up to 10 minutes) |
| the second circuit fault, div_stack_order, on the div bench at three corners | measured: 523 CPU s in run 14 |
| the fractional-N mode: a dtc bench at three corners, the loop bench's fractional run at tt, the model's fractional runs at three corners | not estimated yet; the model's fractional lock runs over 64 seeds and the word list are the largest part |
| make track, outside CI | about 40 CPU s a reference cycle of the transistor loop; 10268 CPU s at ss and 11201 s at ff, two runs side by side in 126 and 132 minutes, beside run 17 (doc/track.md) |
| make wires and make crossings | none in CI; outside it, make wires of ff65bed took 7401 CPU s and 28.7 minutes on eight cores, with make crossings (4367 CPU s, 15.9 minutes) beside it; make wires of 4d4e4eb alone took 7066 s and 26.0 minutes |

## Two cores

On two cores signoff runs two bench runs at once, each on its own core, and the flow takes both, so CI takes at
least half its CPU. Run 15's 14335 s would take at least 119 minutes on two cores of this host, within CI's 120
minutes only if no core ever waits, and the fault phase, where the ring fault's three model bench runs go one after
another on two cores, adds waiting. On two cores the flow would share them with one other run and cost less than on
eight beside eight, so run 14's 13498 s is the nearer figure, at least 112 minutes. A host 1.74 times slower needs
at least 196 minutes, so a two-core host stays out of reach (pending key ci-two-cores). No run was made on two cores.
