# A deck with op before tran loses the logic

## Symptom

A probe deck that ran `op` and then `tran` printed "This VVP simulation has already run and can not be reused" and the transient saw no output from the Verilog model.

## Cause

d_cosim starts the Icarus simulation once in the ngspice process. The operating point runs it, and the transient cannot start it again.

## Fix

A co-simulation deck runs exactly one analysis a process, the transient with its own initial operating point. The co-simulation README says so, next to the rule of one d_cosim instance a deck.
