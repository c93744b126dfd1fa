# Doubled ring lost band margin at ff

## Symptom

With the ring, the phase buffers and every bank capacitor and switch at twice their fins and capacitance, the dco
bench at ff read the lowest frequency at 2.107 GHz, against 2.099 GHz on the ring before and a limit of 2.3 GHz
(dco bench, schematic, commit 8aa8949). The highest frequencies rose as well, to 4.130 GHz at ss and 5.635 GHz at
tt.

## Cause

The estimated wire loads (0.15 fF on each ring node and on each switch's bottom node) kept their values while
everything else on the node doubled, so the node carries a little less load for its drive than before. The ring is
about 0.4% faster at the loaded end of the band, where the lowest frequency at ff has the least margin.

## Attempts

Each row is one `signoff sim signoff/lasma.toml dco` run at each corner (schematic).

| Commit | Coarse unit, middle span | Lowest frequency at ff | Smallest coarse overlap, ss and ff | Smallest middle overlap at ff |
|---|---|---|---|---|
| 8aa8949 | 4.336 fF, 0.1036 | 2.107 GHz | 17.2, 36.9 MHz | 3.49 MHz |
| a0185c5 | 4.36 fF, 0.1036 | 2.099 GHz | 16.8, 35.5 MHz | 3.43 MHz |
| 5825e04 | 4.36 fF, 0.1058 | 2.098 GHz | 17.6, 36.7 MHz | 2.71 MHz |

The coarse overlaps sit at the loaded end of the band, where they scale with the square of the frequency, so the
lower band end took them down with it until the middle span grew.

## Fix

The coarse unit is 4.36 fF and the middle span 0.1058 of f_size, and make banks solves the middle and fine units
from them. The middle overlap at ff then read 2.71 MHz at the step from middle 56 to 57, with every other middle
overflow of the run at 3.76 MHz or more, against 3.1 MHz on the ring before.
