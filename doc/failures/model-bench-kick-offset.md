# Kick shifts that do not scale with the charge

## Symptom

In the model bench's ISF run at tt (schematic, codes 17 37 32, 3.006 GHz, 48 kicks), the same kicks of 1 fC and 2 fC gave the same ISF within 3% near the ring's edges, where it peaks at 1.7e13 rad/C. In the quiet parts of the cycle, where it is below 1e12 rad/C, the two read apart by up to a factor of 3. The earlier layout of 24 kicks every two cycles, made with PWL current pulses, showed the same.

## Cause

Each kick's edge shift carried an offset of about ±0.03 ps, about 1e-4 of the period, that did not double with the charge, so it comes from the simulation rather than from the ring. It appeared with PWL pulses and with Gaussian pulses from behavioural sources alike.

## Fix

None was needed for the figures. L(1 MHz) read -90.30 dBc/Hz with 1 fC and -90.39 dBc/Hz with 2 fC, and the flicker corner 978 kHz and 985 kHz, because the quiet parts of the cycle carry little of the ISF's weight. The bench kicks with 1 fC, where the peaks are linear. It reads each shift from the edges of all four phase pairs, because on the 24-kick run the ISF's mean moved 10% between 0.3 and 1.0 cycle of settling when read from p0's pair alone, and 2% when read from two pairs.
