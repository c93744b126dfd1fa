# Node noise that a split of the main inverters lowered

## Symptom

The model bench's node-noise deck read the ring's node p0 through four main and four cross units that it built by hand, and summed the noise of units 0 to 3. The netlist that `signoff sim signoff/lasma.toml model --corner ss` built at e6b2ef0 was copied with the main inverters split into 8 units of 5 fins (the same 40 fins). On that copy the bench's ring part of e6b2ef0, run outside signoff, read L(1 MHz) of -89.26 dBc/Hz and a flicker corner of 374 kHz, against -88.24 dBc/Hz and 552 kHz in the signoff run on the ring as built (schematic). The split lowered the jitter on paper alone. The banks' switches and bias resistors on the node were not counted at all.

## Cause

The deck copied the ring's stage instead of reading it, so its four main units had 20 of the split ring's 40 main fins, and it named the noise vectors of those units only.

## Fix

`lasma_meas stage` takes the stage of p0 from the netlist that the bench is given: every unit of lasma_dco that drives p0 from p135 or p180, whatever their count, and the bank on p0 with its switch lines held at the noise codes. It puts every noise source of the stage in one group. The bench fails when p0 has no main or no cross units, when `lasma_meas fins` finds other fins on the deck's node than on p0 in the ring, or when the groups do not sum to ngspice's `onoise_spectrum`. On the split copy the new ring part read -88.156 dBc/Hz and a node white density of 2.64652e-22 A²/Hz, and the signoff run at ss on the ring as built -88.157 dBc/Hz and 2.64653e-22 A²/Hz (schematic).

## Later change

The stage reader has since been removed. The deck now instantiates the whole DCO with its eight ring nodes held, so no stage is copied or read from the netlist and the fins check has nothing left to compare (design note "Ring noise from the DCO's own netlist").
