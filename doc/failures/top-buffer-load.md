# Ring slower in the top level than in its bench

## Symptom

With the codes that the DCO bench put at 3.000 GHz, the ring in the first loop deck ran at 2.985 GHz at tt, 0.5% slow, which is over a hundred fine codes and outside the fine bank.

## Cause

The first lasma_top drove each 20 fF load straight from the first-stage buffer on its node. The DCO bench drives the trees through a second stage and loads every first stage with 2.1 fF, so the top level's ring nodes carried more Miller load than the bench's.

## Fix

lasma_top now builds the phase buffers exactly as the DCO bench does: one first stage on every node, two output stages in parallel on p0 and p90 into the tree loads, and 2.1 fF on every other first stage, of which the divider's and the retiming flop's clock pins are part.
