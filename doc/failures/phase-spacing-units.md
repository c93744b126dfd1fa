# Four units a ring inverter left the quadrature over its limit

## Symptom

The phase bench at ss (30 fixed seeds, 20 mV threshold offset on every transistor instance, codes 2 34 38 from the
corner's DCO law, no trim) read 5.21 ps on seed 12 against the specification's 4 ps. The spacing's sigma over the
30 seeds was 2.04 ps, so the worst of 30 sat near 2.5 sigma.

## Cause

Runs with the offsets drawn on one group of devices alone (12 seeds each, the four-unit ring, schematic) split the
sigma into 1.33 ps from the main inverters, 1.56 ps from the cross-coupling inverters, 0.53 ps from the phase
buffers with the divider, retiming flop and kit cells, and 0.02 ps from the banks' switches. The cross-coupling
gives the larger share because its units carry 1.6 times the main units' fins on every node. Splitting the main
inverters alone could therefore bring the sigma down only to about 1.9 ps.

## Attempts

Each row is one `signoff sim signoff/lasma.toml phase --corner ss` run (schematic). The zero-offset sample reads
0.09 ps in every run, since the split keeps the total fins and the ring's frequency at the codes (3.4855 GHz).
Transistors are counted in the ring and in the bench's copy of lasma_top, and CPU is the bench's sum of its
ngspice runs, the DCO law's included.

| Attempt | Main inverter | Cross-coupling | Sigma | Worst seed | Ring, deck transistors | CPU |
|---|---|---|---|---|---|---|
| 1, as landed | 4 units of 10 fins | 4 units of 16 fins | 2.04 ps | 5.21 ps (seed 12) | 380, 571 | 592 s |
| 2 | 8 units of 5 fins | 4 units of 16 fins | 2.04 ps | 4.59 ps (seed 24), one more over 4 ps | 444, 635 | 680 s |
| 3 | 8 units of 5 fins | 8 units of 8 fins | 1.51 ps | 3.22 ps (seed 9) | 508, 699 | 745 s |
| 3, with the bank leakers | 8 units of 5 fins | 8 units of 8 fins | 1.68 ps | 3.40 ps (seed 6) | 524, 715 | 836 s |

Attempt 2's sigma did not move, within the 13% standard error of a sigma from 30 seeds, as the cross-coupling's
share predicted. In attempt 3 the ring gives 1.39 ps of the sigma and the buffers 0.72 ps. The last row is the same
ring after the bank's resistors became kit leakers: the 16 new instances shift every later draw of each seed, so
the seeds sample other offsets, and the ring gives 1.39 ps again and the buffers 0.62 ps.

## Fix

The ring is built as attempt 3, with every main and cross-coupling inverter of eight units at the same total fins.
The row is met with 0.60 ps to spare on the ring as built. The buffers stay at four units, because eight would add 96 transistors to
every deck that holds the phase buffers for about 0.2 ps of sigma.
