# Common-mode latch of the ring

## Symptom

A first ring with cross-coupling inverters half the strength of the main inverters, started with a and b sides equal (p0 and p180 high, the next stage low), stayed latched at tt and ff and never oscillated.

## Cause

Each side of the ring is an even chain, so a state with both sides equal is a valid DC solution of the main chains. The cross-coupling pulls each node towards mid-rail in that state, but at half strength it loses. An operating point from that state converged at ratios up to 0.875 (8 fins against 7 a unit), and at 0.75 the latched point sat in the high-gain region, so a transient escaped from it. A design with no margin there can latch with mismatch or a slow supply ramp.

## Fix

The cross-coupling units have 16 fins against the main units' 10 (ratio 1.6). The operating point from the latched state then converges to mid-rail at every corner, and the ring starts from all nodes low, all nodes high, the latched state and the operating point, at codes 0 and 63, at tt, ss and ff. At ratio 2.5 the ring stopped at ff, so 1.6 leaves margin on both sides. The stronger cross-coupling also reduces the ratio of ff to ss frequency at equal load from 1.9 to about 1.75.
