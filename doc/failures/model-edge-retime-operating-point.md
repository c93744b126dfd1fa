# Retiming flop's sweep started from a false operating point

## Symptom

In the CI run of 59ad4b3, the first on the ring and phase buffers as fingers, the model bench stopped at ss with
"measure vsw when(WHEN): out of interval" in the retiming flop's edge-noise deck. The sweep of the stage y never
crossed half the supply. Its first point, with the clock at 0 V, read y at -13.8 V, an inner node at -5566 V and
9e15 A in the clock source (schematic). The same deck with the netlist of unit instances swept normally, from 0.665 V
on y to its crossing at 0.339 V of clock, as it had in the CI run of 2e86722.

## Cause

The flop's dynamic nodes are held only by the deck's shunt to ground, and at 125 C their leakage is large beside
10 GOhm. The first operating point of the sweep is then nearly singular, and gmin stepping ended on a false solution
that depends on the order of the matrix. The fingers changed only lasma_buf in this deck, which shares no node with
the swept copy of the flop but the supplies, and that was enough to move the solver onto the false branch. More gmin
steps (50) found the right point at ss but a false one for two stages at tt and ff, so the solver's path alone
decides it.

## Fix

The shunt is 1 GOhm. Every stage at tt, ss and ff then reached its switching point, within 0.6 mV of the levels
of the CI run of 2e86722 (ss, stage r: 0.3387 against 0.3392 V of its input), run outside signoff on the decks of the
failed CI run. A gigaohm is still five decades below a stage's output conductance at its switching point.
