# Bank steps that change with cscale

## Symptom

In the sizing model, middle banks with 0.12 fF units had a step at the 31-to-32 overflow near three times the average at ff, so the fine span covered only 2.4 middle steps there against 3.3 elsewhere.

## Cause

Each bank unit is a capacitor switched at its bottom plate, and the bottom node carries its 0.15 fF wire load and the switch's overlap. An open unit still adds the series value of the two. The netlist draws each capacitor so that its on-to-off step equals the wanted weight at nominal values, but the capacitor scales with cscale and the wire load does not. A unit near the wire load in size changes its step nearly as cscale squared, a large unit as cscale, so the binary weights drift apart at ss and ff.

## Fix

The ring was made twice as strong (10-fin main units), which doubles every capacitor, and the bridged nodes carry fixed loads (0.3 cb1 and 4 cb2) so that the middle and fine units are 0.28 fF and 0.49 fF. In the transistor bench the overlap at the 31-to-32 overflow then lies within the spread of its neighbours at every corner (ff: 4.6 MHz, against a mean of 5.7 MHz and a spread of 1.0 MHz).
