# CPU time of the sign-off

CI runs `signoff run signoff/lasma.toml` on a clean clone, with the project's tests beside it. Signoff starts up to
eight bench runs (a bench at a corner) at once on eight cores, and several benches run some of their ngspice runs
side by side, so the cores are shared all through the run.

## Last CI run

The CI run of 07ab60b took 35.5 minutes (2133 s) on eight cores, with 14569 s of user and 128 s of system CPU for
the whole run as `/usr/bin/time -v` gave it, the build, the tests (637 passed, 0 failed) and the two planted faults
(453 s) included. Its verdict was SIGNOFF OPEN, with every failing item on the pending list. The run before it, of
5e64b8f, took 27.4 minutes with 11774 s of user and 113 s of system CPU. The rise is the TDC flip search with the
TDC's own drivers in the model bench and in the loop bench's block runs (pending key flips-cpu-cut), the faults,
whose rows rerun those benches, and the longer test suites.

The table gives each bench's cpu_s, the user and system time of its ngspice runs as the bench sums them, and its
wall time from the start of its command to the end of its log, beside its time-out. The bench's other processes
(the model's own runs, lasma_meas, the shells) are not counted in cpu_s.

| Bench | tt CPU, wall | ss CPU, wall | ff CPU, wall | Time-out |
|---|---|---|---|---|
| dco | 18.5, 15.1 min | 18.2, 15.3 min | 18.4, 14.8 min | 32 min |
| phase | | 9.1, 6.1 min | | 30 min |
| loop | 20.0, 26.1 min | 22.6, 27.4 min | 20.3, 26.3 min | 90 min |
| settle | 9.3, 15.2 min | 9.5, 13.2 min | 8.3, 10.7 min | 32 min |
| model | 8.0, 6.3 min | 12.3, 11.2 min | 8.1, 6.3 min | 40 min |
| tdc | 3.4, 2.6 min | 3.5, 2.9 min | 3.3, 2.8 min | 20 min |
| div | 4.0, 2.8 min | 3.7, 2.6 min | 3.4, 2.3 min | 20 min |
| retime | 0.3, 0.4 min | 0.3, 0.5 min | 0.3, 0.4 min | 15 min |
| refrx | under 0.05, 0.1 min | under 0.05, 0.1 min | under 0.05, 0.1 min | 10 min |

The benches' ngspice runs took 205 CPU minutes in all (174 in the CI run of 5e64b8f). Of these the flip searches
took 4.1, 8.3 and 4.1 minutes in the model bench and 4.8, 9.9 and 4.9 in the loop bench's block runs at tt, ss
and ff, about 36 minutes against about 5 for the ramp-driven taps that they replaced. The dco and settle benches'
wall times came within 2 minutes of half their former 30-minute time-outs, so both time-outs are 32 minutes now.

### Earlier runs

In the CI run of 5e64b8f the benches' ngspice runs took 174 CPU minutes in all (178 in that of 0c5704b). The CI run of 35ee6e3, on the ring of eight units of 5 and 8
fins, took 247 CPU minutes over the same benches and 39.8 minutes of wall time. That drop does not come from the
design. The same decks have taken from 238 to 323 CPU minutes in CI runs of three commits that changed no deck, so two
runs measure the machine on the day as much as the decks. A back-to-back pair of dco bench runs at ss on the same
four cores, one on the ring of 35ee6e3 and one on the ring of twice the fins (commit
5825e04), took 1168 and 1231 s, so the doubled ring costs about 5% more CPU in the deck that holds the most of it.
The loop bench's check of the law's codes now runs once more for every middle step that centres the lock point
(two at tt and one at ss, about half a CPU minute each).

The settling run lasts 100 reference cycles instead of 80 and reads the lock flag through its window. The cut
that pays for the longer run is the DCO law: the bench used to fit it over the whole band (a probe and 18 code sets
in three runs, 90.4 CPU s at tt) and now fits it to seven code sets about 3.0 GHz in one run (26.3 s). Back to back
on the same two cores at tt (`signoff sim`, schematic, behavioural DCO), the old bench took 421.7 s and the new one
430.1 s. In CI the bench took 9.0, 8.7 and 7.9 CPU minutes against 9.0, 8.9 and 8.4 in the CI run of 0c5704b. Its
wall time in CI reached 14.1 minutes at tt, so its time-out is 30 minutes; the 16 minutes first set from a run on
two otherwise idle cores (7.9 minutes at ss) would have left under 2 minutes of margin in CI.

The logic bench runs no ngspice, so it is not in the table. Run alone on two cores (`bash tb/logic_bench.sh` under
`/usr/bin/time -v`), it took 43.0 s of user and system CPU and 30.5 s of wall time at 9ad846e, and 53.6 s and 35.9 s
with MIDDLE's retry at c4cd9a1. The rise is the model case population (5040 runs, 8.1 s) and four short Icarus
cases, against a time-out of 20 minutes. No cut elsewhere pays for it.

## Flips with the TDC's own drivers

The model bench and the loop bench's block runs now search the TDC's flips with the receiver and the retiming flop
driving the TDC (the TDC flip record), in about 80 runs of 640 ps at a 0.5 ps step, four decks side by side. In
`signoff sim` runs of c481c83, eight benches at once on six cores, the benches read as follows.

| Bench | tt CPU, wall | ss CPU, wall | ff CPU, wall | Of which the flips |
|---|---|---|---|---|
| model | 10.2, 15.1 min | 13.0, 15.9 min | 10.0, 15.1 min | 6.6, 9.4, 6.4 min |
| loop | 20.4, 25.1 min | 21.0, 23.9 min | 20.0, 24.9 min | 6.5, 8.9, 6.2 min |
| loop at ff, wires doubled | | | 19.9, 24.6 min | 6.5 min |

The TDC bench's ramp-driven taps, which the flips replace in both benches, took 0.9 CPU minutes at tt. The two
benches therefore grew by about 35 CPU minutes over the three corners (pending key flips-cpu-cut). The search now takes 57 runs instead of 80 and reads the word 120 ps after the
sampling edge instead of 218 ps, running a deck again with the long reads when a flop had not resolved (the TDC
flip record, CPU section). Outside signoff on the record's ring waves, three corners side by side on six cores, it
took 264, 482 and 259 CPU s at tt, ss and ff against 358, 474 and 334 s before, schematic. Every flip stayed
within 0.040 ps of the record. The replay's first ring period cannot be cut, because a start after it with the
retiming flop set by `.ic` moved every flip at ss by about -0.11 ps, and at ss the decks run again cost as much as
the cut saved. KLU is no cut here: with it the flips came out equal to the
fourth decimal, and the searches took 388, 494 and 369 CPU s at tt, ss and ff against 358, 474 and 334 s without
it (runs outside signoff, beside other work). The loop deck at ff at a 1 ps step took 26.5 CPU minutes and 31.5 minutes of wall time, and read 1.84%.

The phase bench's copy of the top level is derived from lasma_detector now. Its deck holds the same devices, and
its zero-offset sample took 11.8 CPU s before and after, but the new instance order gives every seed other draws.
On the same idle cores at ss the whole bench took 496 CPU s against 462 s on the top level before. The phase bench
then took its codes from a law fitted to seven code sets about 3.5 GHz instead of the whole band, which took 426.6 s
on two cores at ss (`signoff sim` at ffd77f0) and 9.1 CPU minutes in the CI run of 07ab60b against 11.4 in that of
5e64b8f. The same cut failed in the loop bench (design-failure note on the law about 3.0 GHz), which keeps the law
over the whole band.

## What remains

The time-outs are wall time set on eight cores, and a machine of two cores would need about twice the table's
figures for CPU as wall time. Cuts that keep every measurement and time-outs sized for two cores are open
(pending key ci-two-cores).
