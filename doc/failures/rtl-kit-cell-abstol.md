# Co-simulation stalls on a kit buffer with a static input

## Symptom

The first run of tests/cases/rtl/cosim_logic.cir stopped after 2 to 40 ns with "Timestep too small ... trouble with node xlogic.xs0.n_m0_g", at a time when nothing switched. Replacing the Verilog model with one that only held constant outputs stopped it at the same time, and removing the clock sources only moved the stop. With only one BUFx2_ASAP7_75t_R, or two with their inputs held at vdd by dac_bridge sources, the deck ran. With one input at vdd and one at 0 it ran 30 times slower, and with all four buffers it stalled. With the Sparse solver a single pulsed buffer ran or stalled depending on how its 0.7 V supply was written (a literal ran, a parameter stalled), which pointed at rounding.

## Cause

The kit's extracted cells contain parasitic resistors down to 10 µΩ. Rounding noise of one part in 10^16 on a 0.7 V node drives about 15 pA through such a resistor, above the default current tolerance abstol of 1 pA. On a static input nothing else sets the current scale, so Newton never meets the KCL test and ngspice cuts the step to nothing.

## Fix

`.option abstol=1e-10` in the deck. With it the same deck runs to its end with both KLU and Sparse, and `abstol=1e-11` also ran. `vntol`, `itl4`, `xmu`, `method=gear` and a series resistor at the buffer input did not help. The option is needed in any deck where kit cells sit on a static input, which includes the bit buffers inside lasma_dco. The co-simulation README states it, and both co-simulation decks of tests/suite_rtl.sh set it.
