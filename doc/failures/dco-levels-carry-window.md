# Middle step read as drift

## Symptom

A first 30 ns trial of the levels bench at tt, with 15 ns holds, 5 ns windows and the resistor netlist (schematic), read a drift of -0.56 MHz after the middle step from 31 to 32, 3.9 fine steps, where the model assumes none. The drift was taken from the first window after the step to the last.

## Cause

The first window after the step holds the cycles of the change, which carry a phase kick. In that trial the two cycles of the change read 6.0 MHz above the settled frequency, and that excess, spread over a 5 ns window, made the first window read high. The sign and size of the kick depend on where in the cycle the bits switch. The bit lines cross mid-rail within 10 ps of each other (a 3 ns run of the step at ss with the gate lines written out), so the intermediate codes do not explain it.

## Fix

The bench takes each drift between the two halves of a hold after its first 10 ns window, and prints two-cycle windows about the step to show the change itself. In the recorded runs the step's first window reads between -60 and +433 kHz above the next one, and the drift after it is at most 0.24 fine steps (doc/dco-bank-levels.md).
