# Leaker moves the ring's frequency by a fine step or two

## Symptom

With the off nmos leakers in place of the 1 MΩ resistors, the quick check of the DCO's rows (benches/dco_codes.sh with 30 periods a hold, schematic) read 0.24 to 0.40 MHz lower at the ss law's codes for 3.5 GHz, 0.9 to 1.4 fine steps, where a fraction of a fine step was expected. The levels bench read the ring 1.3 to 1.9 fine steps lower at its codes for 3.0 GHz at every corner, with the offset constant over 300 ns.

## Cause

About half of the offset is the leaker's own capacitance, 0.011 fF of gate-drain overlap on each middle node. A copy of the resistor netlist with that capacitance beside each resistor moved by -0.17 MHz at ss and middle code 31 (50 ns holds) against -0.29 MHz for the leaker. The other half came with any netlist that leaves the middle nodes' mean where the start put it: with the resistors raised to 1 TΩ beside the same capacitance the shift was -0.31 MHz. One fin is the smallest kit device, so no leaker has less capacitance.

## Fix

None in the design. The offset is a load that is the same over both holds, and the overlaps and the fine step, which are differences between codes, moved by at most 0.6% at every corner, so every row of the DCO holds with the same margin. The DCO law is fitted on the ring as built, so every bench that takes its codes from the law carries the offset. The sizing tool could count the leaker's 0.011 fF in each middle node's fixed load.
