# Switching points that the DC sweeps could not reach

## Symptom

The retiming flop's edge-noise deck first swept p45 until fb_clk sat at half the supply. The sweep jumped from 0.70 V to 4 µV between two points 1 µV apart, and the operating point there left qn at 0.60 V and fb_clk at the rail, so the flop's later stages were not at their switching points. With one flop per stage, the first sweeps then stopped with "Timestep too small" and no operating point.

## Cause

The buffer and the flop's first stages alone moved r by 27 mV for 1 µV at p45, and the last stages' levels jumped rather than sloped, which sweeps down to 1 nV steps did not resolve. The flop's dynamic nodes (x with the clock high, r with the clock low) are held only by off devices, as in the divider, so some states of a sweep have no operating point. A stage left at its high-gain point also stalled the sweep of the next stage's copy.

## Fix

Every stage has its own copy of the block, with its input node held by a source (ngspice joins a top-level source to a flattened inner node such as xrt_r.y), and is swept until its own output sits at half the supply. The deck puts 10 GΩ from every node to ground, which defines the floating nodes, and each swept source goes back to 0 V after its noise run. At tt every stage then sat within 0.02 mV of half the supply.
