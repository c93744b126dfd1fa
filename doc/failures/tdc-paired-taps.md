# Single-inverter taps read in adjacent pairs flip two at a time

## Symptom

The first TDC read a line of ten inverters with one sense-amplifier flop on each adjacent pair of nodes, the odd flops with their inputs swapped, for taps of one inverter each. The line's own pair crossings were evenly spaced (7.3 to 8.5 ps at tt), but a 1 ps sweep of the stop offset showed flops 1 and 2, 3 and 4, and 5 and 6 flipping at the same offset, for taps of 13, 3, 5, 9, 14, 1 and 14 ps. Stronger line inverters made the pairing exact (taps of 10, 0, 9, 0, 9, 0, 9 ps), so it was not kickback.

## Cause

Once the foot falls, each half of the sense amplifier discharges only while its input is high, and the line moves a full tap during that time. The side whose input is falling either reaches the regeneration point before the input turns off or stalls, and the rising side then wins. The decision therefore follows the timing of the falling input alone. On a rising reference edge every odd node falls, each odd node was the falling input of two flops, and those two flops flipped together.

## Fix

Taps of two inverters, with each flop on its own pair: the node that falls on the reference's rising edge as the negative input and the node after it as the positive input. Every flop then keys on a different node, two stages apart. The line needs 18 inverters instead of 10, and slvt stages to keep the tap near 8 ps. The tt sweep then gave taps of 7.75 to 8.5 ps.
