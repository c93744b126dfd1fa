# DCO rows move with their place in the transient

## Symptom

When the dco bench ran its coarse halves side by side and its middle rows in four transients, three tt figures moved (schematic, signoff sim of the dco bench at tt before and after the change). The smallest coarse overlap went from 25.462 to 25.084 MHz, the smallest middle overlap from 5.843 to 5.919 MHz, and fmin from 1.368723 to 1.368875 GHz. fmax, the fine step and both nearest codes stayed identical, as did every row of the fast coarse half, the first middle part and the fine run, whose decks did not change.

## Cause

A one-cycle reading depends on where the ring's edges fall on the time grid. The rows of middle parts two to four start a fresh transient at the unchanged 2.574 ps step, and read 0.65 MHz rms and up to 1.9 MHz apart from their old values, so the smallest middle overlap moved from the overflow at 62 to the one at 51. The slow coarse half now takes its holds from the ring constants with a 12% margin instead of the fast half's fit with 8%, so its step fell from 8.232 to 7.938 ps. Its rows read 0.75 MHz lower on average, from the smaller step bias, and scattered by 0.72 MHz rms about that, and the smallest coarse overlap moved from the overflow at 62 to the one at 61.

## Fix

None needed: the overlaps carry about 1 MHz of this scatter whatever the layout, against limits of at least 0 and smallest overlaps of 3.6 MHz or more at every corner in the CI run of 3168f35. A tighter overlap figure would need more measured cycles a row.
