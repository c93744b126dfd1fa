# Closed loop on transistors until lock

A chip leaves reset with CONTROL at 0x0111, so the logic's fine-code dither runs in every TRACK cycle. The track
bench runs the whole loop on transistors in that configuration for as long as lock takes: every analog block as the
schematic draws it, the logic in co-simulation, N = 12 at 3.0 GHz, from two starts a corner. In CI the loop bench runs
only ten reference cycles from the match, so this bench is the record that TRACK pulls in and locks on transistors
from a start that needs hundreds of cycles.

## Running the bench

`make track CORNER=ss` (or tt, ff) runs benches/track.sh outside CI and writes its figures to
build/track/CORNER/track.txt. The bench shares its set-up with the loop bench (benches/lib/loop.sh): the model bench's
block runs fit the corner's DCO law and TDC flips, the law's codes for 3.0 GHz are checked at the loop's 2 ps step, a
probe run of the loop deck with the codes held places the lock point, and the gains are sized from the measured fine
gain and tap as NORM would size them. Both runs then start TRACK from the co-simulation's boot with the dither on and
the reference placed so that the first TDC sample reads error +3:

| Run | Fine code at the start | Phase at the first sample |
|---|---|---|
| match | the lock point's code and fraction | error +3 |
| offset | 6 codes below the lock point (the DCO fast by 6 fine steps) | error +3 |

Each run stops 32 reference cycles after the lock flag rises, or at TRACK's own limit of 512 cycles, after which the
logic would restart through RESET. The two runs go side by side, one ngspice thread each.

| Figure | Meaning |
|---|---|
| RUN_locked | 1 when the lock flag rose and stayed high, with the logic in TRACK, through the 32 cycles after it |
| RUN_lock_cycle | TRACK cycle at which the flag rose (the first reference edge in TRACK is cycle 1), -1 without a held rise |
| RUN_lock_rises | rises of the lock flag in the run |
| RUN_spur_dbc | reference spur over the last 24 of the held cycles, linear trend removed, as the loop bench takes it |
| RUN_track_cycles | TRACK cycles that the logic logged |

A run takes about 37 CPU seconds a reference cycle, so one that locks near cycle 150 takes about two and a half hours
of one core.

## Results

Schematic, `make track` at ss and ff with the bench of acc2a0a.

| Corner | Run | Fine code at the start | Lock at TRACK cycle | Held 32 cycles | Spur, last 24 cycles | ngspice CPU of the run |
|---|---|---|---|---|---|---|
| ss | match | 40 | 37 | yes | -89.8 dBc | 2941 s |
| ss | offset | 34 | 137 | yes | -85.7 dBc | 6676 s |
| ff | match | 29 | 37 | yes | -84.9 dBc | 3543 s |
| ff | offset | 23 | 129 | yes | -97.6 dBc | 7226 s |

Each run raised lock once. The bench took 10268 CPU s and 126 minutes at ss, and 11201 s and 132 minutes at ff,
with the runs beside the CI run of acc2a0a, which ran under nice. The runs from the match locked at the first
possible count: the first five samples read +3, and from the sixth on every sample read +1 or -1. The runs from
6 codes below the match first held the phase at error -3 for about 27 cycles, and then moved between -1 and -3
while the integrator climbed towards the match, since an error of -1 moves it by KI_SMALL, half of KI.
That pull-in, before the 32 qualifying cycles, takes about 100 cycles, a fifth of TRACK's limit.

The runs at tt were not made to their end. A first attempt of the bench at all three corners stopped 258 ns into its
runs, after lock from the match had risen at TRACK cycle 37 at tt, ss and ff (design-failure note on the track
bench's stop).
