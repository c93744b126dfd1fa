# CPU time of the sign-off

CI runs `signoff run signoff/lasma.toml` on a clean clone, with the project's tests beside it. Signoff starts up to
eight bench runs (a bench at a corner) at once on eight cores, and several benches run some of their ngspice runs
side by side, so the cores are shared all through the run.

## Last CI run

The CI run of 0c5704b took 27.9 minutes (1672 s) on eight cores, with 12104 s of user and 118 s of system CPU for
the whole run as `/usr/bin/time -v` gave it, the build, the tests (564 passed, 0 failed) and the two planted faults
(200 s) included. Its verdict was SIGNOFF OPEN, with every failing item on the pending list.

The table gives each bench's cpu_s, the user and system time of its ngspice runs as the bench sums them, and its
wall time from the start of its command to the end of its log, beside its time-out. The bench's other processes
(the model's own runs, lasma_meas, the shells) are not counted in cpu_s.

| Bench | tt CPU, wall | ss CPU, wall | ff CPU, wall | Time-out |
|---|---|---|---|---|
| dco | 17.7, 14.4 min | 17.6, 14.7 min | 17.9, 14.4 min | 30 min |
| phase | | 10.6, 6.9 min | | 30 min |
| loop | 17.0, 23.7 min | 15.3, 21.4 min | 16.9, 23.9 min | 90 min |
| settle | 7.2, 6.5 min | 7.8, 7.9 min | 7.3, 7.3 min | 16 min |
| model | 5.5, 4.8 min | 5.7, 4.7 min | 5.5, 4.9 min | 40 min |
| tdc | 3.4, 2.8 min | 3.4, 3.2 min | 3.2, 3.0 min | 20 min |
| div | 3.8, 2.9 min | 3.8, 2.4 min | 3.6, 2.2 min | 20 min |
| retime | 0.3, 0.5 min | 0.3, 0.6 min | 0.3, 0.5 min | 15 min |
| refrx | 0.05, 0.05 min | 0.03, 0.05 min | 0.03, 0.03 min | 10 min |

The benches' ngspice runs took 178 CPU minutes in all. The CI run of 35ee6e3, on the ring of eight units of 5 and 8
fins, took 247 CPU minutes over the same benches and 39.8 minutes of wall time. That drop does not come from the
design. The same decks have taken from 238 to 323 CPU minutes in CI runs of three commits that changed no deck, so two
runs measure the machine on the day as much as the decks. A back-to-back pair of dco bench runs at ss on the same
four cores, one on the ring of 35ee6e3 and one on the ring of twice the fins (commit
5825e04), took 1168 and 1231 s, so the doubled ring costs about 5% more CPU in the deck that holds the most of it.
The loop bench's check of the law's codes now runs once more for every middle step that centres the lock point
(two at tt and one at ss in this run, about half a CPU minute each).

The settle row comes from later runs of `signoff sim` on two cores of the developers' machine (schematic,
behavioural DCO), not from the CI run: tt alone, then ss and ff side by side. Those runs last 100 reference cycles
instead of 80 and read the lock flag through the judged window. The cut that pays for the longer run is the DCO
law. The bench used to fit it over the whole band (a probe and 18 code sets in three runs, 90.4 CPU s at tt) and
now fits it to seven code sets about 3.0 GHz in one run (26.3 s). The deck keeps only the ten nodes it writes,
which cut its CPU by about 4% in a 10-cycle trial. Back to back on the same two cores at tt, the old bench took
421.7 s (deck 261.5 s, 5.8 min wall) and the new one 430.1 s (deck 333.7 s, 6.5 min wall). At ss and ff the new
bench took 465.4 and 438.3 s. The CI run of 0c5704b read 9.0, 8.9 and 8.4 CPU minutes on its loaded eight cores,
so those figures and these are not from the same machine.

## What remains

The time-outs are wall time set on eight cores, and a machine of two cores would need about twice the table's
figures for CPU as wall time. Cuts that keep every measurement and time-outs sized for two cores are open
(pending key ci-two-cores).
