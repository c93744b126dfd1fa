# Ring and phase buffers as fingers

Each ring inverter and each phase buffer stage is one device of fingers, as a layout draws it. A main inverter is
`nfin=8 nf=10` on both sides, a cross-coupling inverter `nfin=8 nf=16`, and a buffer stage `nfin=6 nf=4` (n) and
`nfin=8 nf=4` (p). The fins are those of the unit instances they replace (80, 128, 24 and 32). In the kit's
BSIM-CMG model nf scales current, charge and noise as the same count of separate instances would, so every figure
stays where it was and each nominal deck carries far fewer transistors.

| Deck | Transistors as units | As fingers |
|---|---|---|
| lasma_dco (ring, bank switches, leakers, bit buffers) | 684 | 300 |
| lasma_top's twelve buffer stages | 96 | 24 |
| loop deck | 1063 | 607 |

Mismatch is the one place where fingers must not stay merged. The phase bench's copy of the netlist
(`lasma_meas mismatch --netlist`) writes each device of K fingers as K transistors of one finger, each drawing its
own offset of 56.6 mV over the root of its fins, never under 20 mV. The bench therefore draws on the same 875
transistors as before, and phase_mismatch_sigma still reads 20 mV. The bank cell's subcircuit parameter nf sets its
switch's fins and is left alone.

## Comparison with the unit instances

Each pair below was run with `signoff sim signoff/lasma.toml BENCH --corner C` on the same eight-core host and at the
same time, units at 2e86722 and fingers at e012b80, whose benches are equal (schematic). CPU is the bench's sum
over its ngspice runs (cpu_s).

| Figure | Units | Fingers |
|---|---|---|
| dco, tt: lowest and highest frequency | 1.3664, 5.6317 GHz | 1.3664, 5.6317 GHz |
| dco, tt: smallest coarse and middle overlap | 25.504, 6.077 MHz | 25.337, 6.153 MHz |
| dco, tt: average fine step near 3.5 GHz | 195.73 kHz | 196.08 kHz |
| dco, tt: CPU | 981 s | 473 s |
| loop, tt: lock held, reference spur | 1, -75.2 dBc | 1, -72.9 dBc |
| loop, tt: power | 4.8781 mW | 4.8781 mW |
| loop, tt: model agreement | 2.86% | 7.38% |
| loop, tt: CPU | 1159 s | 718 s |
| phase, ss: spacing sigma over 30 seeds | 1.181 ps | 1.141 ps |
| phase, ss: zero-offset error | 0.0781 ps | 0.0781 ps |
| phase, ss: worst of 30 seeds | 2.884 ps (seed 23) | 2.016 ps (seed 16) |
| phase, ss: CPU | 541 s | 523 s |

The band ends agree to the fourth digit and the overlaps and fine step within the dco bench's scatter of a few
hundred kilohertz. The spacing's sigma moved by 3.4%, inside the 13% standard error of a sigma from 30 seeds. The
expanded fingers are named and ordered differently from the units, so each seed gives its offsets to other
transistors and the worst seed changes, while the set of draws is the same (the draw check's rms reads 1.0068 in
both). The ring's and the buffers' shares of the sigma moved from 1.03 and 0.45 ps to 0.81 and 0.65 ps for the same
reason. The phase bench takes no saving, since its copy holds every finger again.

The model agreement is the one figure that moved beyond its scatter. The DCO in the loop deck ran 19 kHz faster
(0.13 of a fine code), so the preset fraction was 1837/4096 instead of 1297/4096. After the phase reached error +1,
the transistor loop's integrator rounded to fine 40 where it had rounded to 39, and held there. In both runs the
transistor loop read error +1 one cycle before the model did, because its TDC word changed at a phase 0.6 ps past the
flip that the flip bench measured at a 0.5 ps step. That offset comes from the loop deck's own 2 ps step (the model
bench's note on the loop step at ff read 6.10% at 2 ps and 1.84% at 1 ps). With fingers and the loop's flips searched
to 1/4 ps, the loop bench read 3.94% at tt at 89ceeb9 (`signoff sim`, 594 s of CPU).

The model bench at tt with fingers read lock 3.568 us (worst of seeds 1 to 64), bandwidth 3.87 to 4.66 MHz, peaking
1.21 dB and jitter 1.75 ps, against 3.484 us, 3.91 to 4.66 MHz, 1.18 dB and 1.78 ps on units in the CI run of
07ab60b. The CI run of c9ddba7 read lock 3.568, 3.444 and 3.492 us at tt, ss and ff, 0.08 to 0.11 us later than the
CI run of 07ab60b, on fits whose law constants moved by a few parts in a million and whose flips by 0.001 ps. The
worst run is one of 5120 a corner, and its MIDDLE and NORM cycles move with such changes by tens of cycles, as the
review found on other seeds (design review R6-4). The coarse search that decides early has since taken lock to 2.70, 2.39 and 2.85 us (CI run of 656a484).
