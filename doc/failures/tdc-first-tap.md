# The first tap depends on the start driver

## Symptom

With the start pin driving the first read node's inverter directly, 1 ps sweeps put the first tap at about 10 ps at tt and 7 ps at ff, against 8 and 6 ps for the rest of the line. After two unread front stages were added it was still 6% long, because those stages carried no sampler gate and so shaped a faster edge than the line.

## Cause

Each tap is set by the fall of one read node, and the shape of that fall depends on the edge at its inverter's input. The start pin's edge comes from the 100 Ω source (or the reference receiver in the loop), not from the line.

## Fix

Two front stages that are not read, each loaded with a dummy sampler input gate, so the first read node is driven by an edge shaped like every other. The first tap is then within 4% of the others at every corner (8.56 against 8.25 to 8.38 ps at tt).
