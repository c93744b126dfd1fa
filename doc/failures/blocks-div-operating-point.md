# Divider decks find no operating point

## Symptom

Every deck with lasma_div stopped before its transient: gmin stepping, source stepping and the transient operating point all failed. One swallow flop alone, with its clock held low, failed the same way. With its clock held high it converged, but only through source stepping. The flop's output stages alone, with the input stage replaced by a source, converged at once.

## Cause

The failure needs the loop from q through the input stage back to q. With the clock low, q is held only by off devices, and it drives the gates of the input stage, whose node levels in turn set the off currents and the gate currents (the kit's models set igcmod and igbmod) that hold q. A true single-phase divider has such a floating node in every state.

## Fix

The benches start every transient with uic, which is also a power-up from all nodes at 0 V, and set a starting state with .ic where one is wanted. Any deck that includes lasma_div, such as lasma_top in the loop bench, must do the same. Runs from five other starting states of the six flop outputs, at tt, ss and ff for N = 10, 12 and 14 with a 3.0 GHz clock, counted right after at most two output periods.
