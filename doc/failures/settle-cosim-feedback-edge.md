# Settling run: the logic took the feedback edge before the TDC did

## Symptom

In the settling run at tt (signoff sim, with the TDC bench's faster edges), the loop pulled in to error −1 by cycle 51, and at cycle 65 the logic went from TRACK to RESET and restarted from the preset codes, so settle.locked read 0 with 11 of the last 20 cycles out of TRACK. In the logic's log the feedback edge, as the logic saw it, had drifted across the logic's reference edge four cycles before: it came 0.9 ps after that edge at cycle 53 and 0.4 ps before it at cycle 61.

## Cause

The behavioural retiming flop puts fb_clk out t_bridge_ps (32 ps) before the analog crossing that the TDC's stop sees, to cover the bridge into ngspice, and the co-simulation gave the logic that early edge. On silicon the logic's clk_fb is the same net as the TDC's stop, so at the lock point it stands the lock offset (about 36 ps at tt) after clk_ref; in the co-simulation it stood within a picosecond of it. Why two edges that close sent the logic to RESET was not found: a plain Icarus bench of lasma_logic in TRACK with the two clocks drifting through each other at 0.1 ps a cycle, with and without a ±0.6 ps alternation, stayed in TRACK for 120 cycles with ref_lost low.

## Fix

benches/cosim/lasma_settle_cosim.sv feeds the logic's clk_fb through a transport delay of t_bridge_ps, so the logic sees the feedback edge when the TDC does, as on silicon. The settling runs after the fix are in the README's results.

A later run found why the close edges restarted the logic: d_cosim dropped reference edges that came within 0.33 ps after an Icarus output (design-failure note "Settling run: reference edges lost in the co-simulation").
