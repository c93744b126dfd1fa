# Co-simulation: an unknown lock bit left with fb_clk on one output vector

## Symptom

When lasma_settle_cosim was given one output vector ({fb_clk, lock}) in place of two output ports, tests/cases/rtl/cosim_settle.cir still passed, but its waveform was no longer the same as before to the last digit. ngspice took a step at 3 ps that it had not taken before, and every later time point moved. `eprint` of the digital outputs showed lock going to unknown at 3 ps and back to 0 at 3.01 ps.

## Cause

The logic's outputs are unknown until the presets load, one boot step (0.01 ps) after time zero. With separate ports, lock stayed unknown at time zero, so Icarus reported no change on it and the shim kept its starting value of 0. In the vector, fb_clk's change from unknown to 0 at time zero reported the whole vector, lock's unknown bit with it, and d_cosim sent that bit out after its 3 ps delay.

## Fix

Both wrappers declare their output vector as 2-state (`bit`), so an unknown never reaches a pin. Every waveform, log and error line of tests/suite_rtl.sh is then the same as with the separate ports.
