# Sense-amplifier flop stalls half-way near its threshold

## Symptom

The tt flip search stopped with "flop 1 undecided at 4.7500 ps": 150 ps after the stop edge, q1 sat at 0.26 V. In the waveform, one output of the flop's sense amplifier stayed at 0.34 V and the other fell from 0.6 V by about 1 mV a picosecond.

## Cause

The deciding input fell while its side of the sense amplifier was half discharged, so that side's internal node was left floating at 0.34 V. With one output at 0.34 V and the other near 0.6 V, the cross-coupled pair had almost no gain, and neither side had a path to the foot to finish the decision. The output latch saw both set inputs half on.

## Fix

An always-on nmos (Nsh, rvt, one fin) between the two internal nodes, a known fix for sense-amplifier flip-flops whose inputs change while the clock is high. The two line nodes that a flop reads are complementary except during an edge, so one input is always on and both sides keep a path to the foot. The flip search then resolved every run, at 0.25 ps and later 0.1 ps steps, at tt, ss and ff and in six mismatch draws at tt.
