# Middle span short of the coarse search's landing error

## Design target

The coarse search decides each bit from a 64-cycle count, so it can land up to 1.56% from the target. Half the middle span should cover that, one coarse step and one middle step, at every corner and band end, so that MIDDLE never has to carry into the coarse bank.

## What the bench shows

| corner, frequency | middle and fine span | coarse step | span needed |
|---|---|---|---|
| ss, 2.5 GHz | 8.12% | 3.41% | 10.20% |
| ss, 3.5 GHz | 10.78% | 4.30% | 12.06% |
| tt, 2.5 GHz | 5.32% | 2.17% | 7.62% |
| tt, 3.5 GHz | 7.22% | 2.93% | 9.20% |
| ff, 2.5 GHz | 3.36% | 1.35% | 5.94% |
| ff, 3.5 GHz | 4.57% | 1.92% | 7.11% |

The spans are f(c,0,0) - f(c,63,63) over their mean, at the coarse code whose span is centred nearest the frequency, and the coarse step is f(c,0,0) - f(c+1,0,0), from the dco bench's tables at each corner (schematic). Every point is short, by 1.3% to 2.6% of the frequency.

## Cause

The fine step must stay under 500 kHz at 3.5 GHz at ss, where the ring node is lightest, and the fine span must cover three middle steps. That caps the middle span at about 11% at ss and 3.5 GHz. At ff and 2.5 GHz the ring node carries 3.2 times the load relative to its capacitors (ring current 1.75 times higher at equal load, cscale 0.85 against 1.15, and the lower frequency), so the same bank gives a third of the span there. The coarse step also grows to 4.3% at ss and 3.5 GHz, because one 6-bit bank must cover 4.1 GHz at ss and 2.1 GHz at ff. A middle span large enough at ff would need a fine step near 540 kHz at ss.

## Fix

None inside the DCO keeps both the fine-step row and this target, and it stands unmet. The specification's rows (no gap at any coarse or middle overflow, fine step under 500 kHz) are met at every corner. The landing error must be taken by the logic through MIDDLE's carry into the coarse bank at code 0 or 63, and the lock-time model must carry the extra carries. Longer counts for the last coarse decisions (128 cycles, 0.78%) close the gap at ss and 3.5 GHz alone.
