# Doubled ring lost band margin at ff

## Symptom

With the ring, the phase buffers and every bank capacitor and switch at twice their fins and capacitance, the dco
bench at ff read the lowest frequency at 2.107 GHz, against 2.099 GHz on the ring before and a limit of 2.3 GHz.
The highest frequencies rose as well, to 4.130 GHz at ss and 5.635 GHz at tt (dco bench, schematic, commit 8aa8949).

## Cause

The estimated wire loads (0.15 fF on each ring node and on each switch's bottom node) kept their values while
everything else on the node doubled, so the node carries a little less load for its drive than before. The ring is
about 0.4% faster at the loaded end of the band, and the band's lowest frequency at ff has the least margin.

## Fix

The coarse unit grows from 4.336 to 4.36 fF, and make banks re-solves the middle and fine units. The lowest
frequency at ff then follows in the runs recorded in the changes to the plan (ring units). The coarse overlap at
ss, which sits at the lowest frequency and scales with its square, fell from 17.17 to 16.84 MHz with it, against
17.1 MHz on the ring before.
