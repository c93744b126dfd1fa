# Fine span at every middle code

The fine bank must span at least three middle steps at every middle code. In TRACK, when the fine code leaves its central half (16 to 47), the middle bank steps one code and the fine integrator moves by the middle-to-fine ratio that NORM measured on that side. With a span of r middle steps, one middle step is 63/r fine codes, so a re-centring from fine 48 lands at 48 - 63/r and one from fine 15 at 15 + 63/r.

## Running the bench

`make fine-span CORNER=ss` (or tt, ff) runs benches/fine_span.sh outside CI and writes its figures to build/dco/CORNER/fine_span.txt. The bench takes the coarse code nearest 3.5 GHz from the dco bench's own coarse runs (benches/dco.sh with `DCO_COARSE_ONLY=1`, which stops after the pick). At that code it measures every middle code from 0 to 63 at fine 0 and fine 63 through benches/dco_codes.sh, 12 periods a code set after one settling cycle, at 100 steps a cycle of the fastest set. Middle codes 0 to 33 and 30 to 63 run as two transients side by side, so codes 30 to 33 are read twice. Each transient holds its first code set once more ahead of the list and drops that reading, because the bank nodes' levels still drift after the start. The code sets around the smallest ratio then run again at half the step. lasma_meas finespan computes the figures.

| Figure | Meaning |
|---|---|
| span | f(m, fine 0) - f(m, fine 63) |
| middle step | f(m, fine 0) - f(m + 1, fine 0) |
| ratio_min | smallest span at m over the middle step to m - 1 or to m + 1, over every code |
| ratio_min_middle, ratio_min_towards | the code m where it falls and the neighbour of that step |
| codes_below_minimum | middle codes with a ratio under 3 on either side |
| repeat_change_mhz | largest change of a code set read in both transients |
| check_ratio_at_min | the smallest ratio's value at half the step |
| scatter_steps | the largest repeat, span or step change over the smallest middle step |

The middle step is taken at fine 0, where it is largest: fine capacitance behind Cb2 lowers the share of a middle code that reaches the ring node. At ss the steps at fine 63 read 1% to 4% smaller than at fine 0 over middle codes 0 to 19.

## Results

Schematic, one run a corner of `make fine-span CORNER=...` at commit c888121, LASMA_JOBS=2.

| Corner | Coarse code | ratio_min | Where | At half the step | Ratio of means | Codes below 3 | Span | Middle step | Scatter | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 2 | 2.87 | middle 1 towards 0 | 2.92 | 3.13 | 63 of 64 | 14.5 to 24.1 MHz | 4.25 to 8.27 MHz | 0.023 steps | 1375 s |

At ss the fine span falls short of three middle steps next to every middle code but one. The step from an even middle code m to m + 1, which turns the least significant middle bit on, averages 6.39 MHz against 5.58 MHz for the steps from odd codes, and the span over it reads 2.87 to 3.00. The steps from odd codes read 3.02 to 3.53. The ring constants' estimate in benches/dco_codes.sh puts the two kinds of step within 3% of each other, so the difference comes from the transistors. Its cause was not studied here.

The readings resolve this well. The eight code sets read in both transients agree within 51 kHz, and the three middle codes about the smallest ratio, run again at half the step, move no span or step by more than 99 kHz, 0.023 of the smallest middle step. The smallest ratio reads 2.87 at the bench's step and 2.92 at half of it.

## What the shortfall means for re-centring

A ratio of 2.87 makes one middle step 22.0 fine codes instead of 21. A re-centring from fine 48 then lands at 26 and one from fine 15 at 37, both inside the central half and about 10 codes from its far edge, against 11 at a ratio of 3. A re-centring leaves the central half only below a ratio of 1.97 and the fine bank below 1.31. The larger cost is that the steps alternate: two re-centrings in the same direction cross one long and one short step, while the integrator moves by the one ratio that NORM measured on that side. At ss the two steps next to middle 0 differ by 1.5 MHz, 4.0 fine codes of 0.38 MHz, which the loop takes as a frequency error after the second re-centring.

## Run cost

The runs were sized from 50 us of CPU a transistor a step for the DCO's 300 transistors: 3233 s for the 215547 steps at ss. They took 1100 s for both transients (5.1 ms a step), 163 s for the coarse runs and 104 s for the check at half the step.
