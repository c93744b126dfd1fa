# Operating point fails at ff with rvt sense amplifiers

## Symptom

With rvt devices in the sense amplifiers, the transient's operating point failed at ff, -40 °C ("gmin stepping failed", "source stepping failed", "timestep too small"). One flop alone converged, four did not, and `.ic` on the outputs did not help.

## Cause

In reset the foot is at vdd, so the input devices and the regeneration nmos hold the internal nodes xp and xn only through off channels. At -40 °C on rvt devices those currents are so small that the nodes have no usable operating point. A 1 GΩ resistor from each internal node to vdd made the operating point converge, which confirmed the cause.

## Fix

slvt devices throughout the sense amplifier and its latch, except the always-on Nsh. Their leakage defines the internal nodes, and the benches' operating points converge at tt, ss and ff with no resistor. The benches set `.ic v(q)=0` on the eight outputs only, because the output latches are symmetric and would otherwise start half-way.
