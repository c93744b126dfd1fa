# Fifty steps a cycle move the middle overlaps by megahertz

## Symptom

To cut CI time, the dco bench's middle overflows ran at 50 steps a cycle instead of 100 (schematic, signoff sim of the dco bench at ff, in a copy of the tree). The smallest middle overlap read 1.83 MHz against 3.56 MHz at 100 steps in the last CI run, the fine step 162.8 kHz against 130.7 kHz, and the middle code nearest 3.5 GHz moved from 31 to 42.

## Cause

At 50 steps a cycle every middle row read 25 to 33 MHz fast (about 0.8%), and that error changed by several megahertz from row to row, so the differences between adjacent rows that make the overlaps carried it. The ring's edges take about a tenth of a cycle, and 50 steps put only five steps on each edge.

## Fix

None needed in the design: the middle overflows stay at 100 steps a cycle.
