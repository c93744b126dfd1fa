# TRACK started up to 4.5 fine codes from its settled code

## Symptom

With MIDDLE frozen at drifts up to 14.5 fine codes, the integrator at the first TRACK cycle lay up to 4.1 (tt), 4.5 (ss) and 4.2 (ff) fine codes from the mean fine code over the 128 cycles after lock (model, logic bench case middle_drift_freeze, 16 middle offsets at N = 10 and 14, on the fits in tests/cases/model).

## Cause

NORM preset the integrator from MIDDLE's drift at a nominal 16 fine codes per error unit a cycle, closed a fast loop (KP 6, KI 0.4) from there and handed TRACK one sample of that loop's integrator, at cycle 61 of its schedule. The fast loop's integrator converges with a time constant of KP/KI = 15 cycles, so a sample still carried part of the preset's error, and the preset could not be good: a freeze on four samples that do not move leaves the drift anywhere within half an error unit a cycle, and one error unit a cycle is 16 to 33 fine codes over the corners and N. The ratios measured with the same loop were pulled towards the nominal 16 for the same reason.

## Fix

NORM now runs the banks open loop and times the phase across the TDC's window: a pair of legs at the fine bank's ends aims the rest, a pair one middle code either side gives the two ratios, and a last pair 16 codes either side of the aim gives the match as the fine code averaged over both legs' cycles, less the fine bank's bow. The integrator starts there. In the logic bench the worst start then lay 1.5 to 2.6 fine codes from the settled code (1.7 and 1.8 at tt, 1.5 and 1.9 at ss, 2.2 and 2.6 at ff for N = 10 and 14), and every lock from reset came within 784 cycles. About 1 code rms of the remaining scatter is the ring's own frequency wander between the legs and the 128 cycles after lock, which the model's runs with the flicker source alone show. In a first version the ratios' divisions were started from a level condition and restarted when they finished, which clamped both ratios at 40 codes; the start now excludes the cycle of the result.
