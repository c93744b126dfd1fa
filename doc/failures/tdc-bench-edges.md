# TDC bench edges slower than the loop's

## Symptom

At ff the model fell 2.2 ps behind the transistor loop within ten cycles, 22.9% of the 9.6 ps step, against a limit of 20% (schematic, signoff sim of the loop bench at ff). At cycle 2 the transistor run stood 8.48 ps late of flop 4's flip from the TDC bench, past flop 5's flip at 6.38 ps, and still decoded +1 where the model decoded +3.

## Cause

The TDC bench drove start and stop with 20 ps ramps. In the loop deck at tt, ref_clk and fb_clk take 4.3 and 6.2 ps from 20 to 80%, about the slope of 7 and 10 ps ramps. With 6 ps ramps on both pins every flip point moved about 2 ps later (flop 4 from 35.03 to 37.02 ps at tt, from 26.80 to 28.74 ps at ff), with the taps unchanged, so the loop's lock point and every code boundary sat later than the model's.

## Fix

The bench drives start with 7 ps ramps and stop with 10 ps ramps. In the model bench's runs (signoff sim, one corner each, schematic) every flip moved 1.0 to 1.4 ps later: flop 4 from 35.03 to 36.21 ps at tt, 47.64 to 48.63 ps at ss and 26.80 to 27.99 ps at ff, with the mean taps within 0.1 ps. The loop bench at ff (signoff sim) then read a model agreement of 15.1%, against 22.9% with the 20 ps ramps. The new flips moved one freeze of MIDDLE in the logic bench past its drift limit, which is its own note (the freeze rule's margin at ff).
