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
| 4, per-fin rule | 8 units of 5 fins | 8 units of 8 fins | 2.08 ps | 4.38 ps (seed 17), the only one over 4 ps | 524, 715 | 429 s |
| 5, per-fin rule, twice the fins | 10 units of 8 fins | 16 units of 8 fins | 1.11 ps | 2.46 ps | 684, 875 | 669 s |

Attempt 2's sigma did not move, within the 13% standard error of a sigma from 30 seeds, as the cross-coupling's
share predicted. In attempt 3 the ring gives 1.39 ps of the sigma and the buffers 0.72 ps. The last row is the same
ring after the bank's resistors became kit leakers: the 16 new instances shift every later draw of each seed, so
the seeds sample other offsets, and the ring gives 1.39 ps again and the buffers 0.62 ps.

## Fix

The ring is built as attempt 3, with every main and cross-coupling inverter of eight units at the same total fins.
With a flat 20 mV on every instance the row was met with 0.60 ps to spare on the ring as built. The buffers stay at
four units, because eight would add 96 transistors to every deck that holds the phase buffers for about 0.2 ps of
sigma. Under the per-fin rule below, splitting no longer helps, and the row misses on this ring.

## Under the per-fin rule

Mismatch follows area, but attempts 1 to 3 drew the same 20 mV on every transistor instance, so cutting a device
into more units at the same fins lowered its spread in the bench and not in silicon. The move from attempt 1 to
attempt 3 is that effect alone. The bench now draws each transistor's offset with a sigma of 56.6 mV over the root
of its fins, never less than 20 mV. That is 20 mV at 8 fins, the largest ring and buffer unit, so no such unit draws
less than before. A main inverter of 8 units of 5 fins then has the sigma of one 40-fin device, 8.9 mV for its
fin-weighted mean offset, however it is cut.

Attempt 4 is the landed ring of attempt 3 under this rule, run at commit 201d3c2 (`signoff sim signoff/lasma.toml
phase --corner ss` on two cores, schematic). The codes were 2 35 32 and the zero-offset sample ran at 3.4811 GHz
with an error of 0.07 ps. The spread over the 30 seeds is 2.08 ps, of which the ring nodes give 1.54 ps and the
buffers 0.97 ps, and seed 17 reads 4.38 ps. The row misses its 4 ps limit under the rule. Every one of the 715
transistors drew from its own sigma, 20 to 56.6 mV, and the 21450 draws divided by their sigma have an rms of 1.009.
The ring is unchanged, so its power (2.50 mW at tt, schematic) and jitter (2.86 ps at ss, model) are those of the CI
run of 35ee6e3. The bench's CPU was half that of attempt 3 on the same decks, and the cause was not looked into. A
second run at commit 0ddf077 printed the same figures in 375 s of CPU.

## Twice the fins

The cure under the rule is area. Attempt 5 doubles the fins of every ring inverter, in units of 8 fins (main 10
units, cross-coupling 16), and of every phase buffer unit (6n/8p fins), with the banks doubled so that the band
and the fine step keep their places (changes to the plan, ring units). The phase bench at ss on commit 5825e04 with
the per-fin draw (schematic, four samples side by side on four cores) reads a worst seed of 2.46 ps, a sigma of
1.11 ps (ring nodes 1.10 ps, buffers 0.66 ps) and a zero-offset error of 0.09 ps at 3.4819 GHz. The row is met
with 1.54 ps to spare. The power from both supplies in lock at 3.0 GHz rose from 2.50 to 4.88 mW at tt (loop bench,
schematic), and the jitter at ss fell from 2.86 to 2.11 ps (model bench, model), both on the same commit.

| Attempt | Ring fins, main and cross-coupling | Buffer unit | Sigma | Worst seed | Power at tt | Jitter at ss |
|---|---|---|---|---|---|---|
| 4 | 40, 64 | 3n/4p | 2.08 ps | 4.38 ps | 2.50 mW | 2.86 ps |
| 5 | 80, 128 | 6n/8p | 1.11 ps | 2.46 ps | 4.88 mW | 2.11 ps |

Under the rule, splitting a device into units at the same fins no longer moves its spread, so the units are sized
for the fewest instances: 8 fins, where the rule draws its 20 mV floor.
