# Co-simulation time reversal stops the loop run at ff

## Symptom

The loop deck at ff ran to its end at 45.15 ns, but its log held one line "Error: time reversal (1.4822739e-08->1.482248781e-08) in Icarus Shim VPI!", which the bench read as an ngspice error, so the bench failed (schematic, signoff sim of the loop bench at ff).

## Cause

ngspice rejected a time step after the Icarus side had already run to its end, then retried from 0.25 ps earlier. Icarus cannot go back, so it reports the reversal and takes that step's inputs up to 0.25 ps late. The runs at a 1 ps maximum step had shown none. At 2 ps the steps are longer, and so are the rejected ones.

## Fix

The benches no longer count that line as an ngspice error. They read every reversal in the log instead, log their number and the largest, and fail a run with a reversal over 1 ps, which is far below any delay that the logic's timing depends on.
