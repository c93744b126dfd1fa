# Bank nodes with no DC path

## Symptom

With Rmid and Rfine taken out of lasma_dco_bank, an operating point of one bank at tt (ring node held at 0.35 V by a source, every switch gate at a fixed level, schematic) failed. ngspice reported "singular matrix: check node xk.mid", then failed gmin stepping, source stepping and the transient operating point ("timestep too small"), and printed nan on every node of the bank.

## Cause

The middle and fine nodes touch only capacitor top plates (Cb1, Cb2, the fixed loads, the wire loads and the top plates of the cells). The switches that could set a level through their junctions or channels sit on the cells' bottom plates, behind the cell capacitors, so nothing ties either node to a voltage at DC. Every bench starts from an operating point, so every bench of the ring would fail in the same way.

## Fix

Each node carries an off one-fin nmos_rvt with gate, source and bulk on vss (Nmid and Nfine). The same operating point then converges at tt, ss and ff with both nodes at 0 V, including ff at -40 °C, where the device's conductance at 0 V is lowest (about 5 pS).
