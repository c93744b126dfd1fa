# Settling run: reference edges lost in the co-simulation

## Symptom

In the settling run at tt (signoff sim, schematic, 80 cycles) the logic's cycle log skipped cycles 60, 61 and 62,
although the receiver's output crossed mid-rail at every one of them. The loop had been within one error unit since
cycle 38, yet the lock flag had not risen when the run ended.

## Cause

d_cosim cuts an ngspice time step that ends more than its output delay after an Icarus output, and it drops the
inputs of that step that lie within a third of the delay after the output. With the 1 ps delay and the deck's 2 ps
steps, a reference edge that came up to 0.33 ps after the behavioural feedback edge left Icarus was never given to
the logic. At tt the lock point puts the feedback edge's digital copy (t_bridge_ps before the TDC's stop) within a
picosecond of the reference edge that the logic sees, so it drifted through that window: it left Icarus 0.05, 0.18
and 0.30 ps before the three lost edges. The lost edges cleared the lock count. An ideal deck whose feedback edge
drifts 0.1 ps a cycle across the reference edge lost cycles 7 to 9 the same way. The same mechanism explains the
restart of the design-failure note "Settling run: the logic took the feedback edge before the TDC did", whose cause
was not found then.

## Fix

lasma_settle_cosim gives d_cosim a 3 ps output delay, above the deck's largest step, so every output is sent
without a cut and no input is dropped. t_bridge_ps is 34 ps (33.9 ps measured at tt into 2 fF). The ideal deck now
keeps all 40 of its cycles and raises lock at cycle 35, and tests/suite_rtl.sh runs it as case cosim_crossing.
lasma_logic_cosim still has a 1 ps delay; its outputs follow the logic's own clock edge, so the loop bench is exposed
only when a TDC or feedback edge falls within 0.33 ps after a reference edge.
