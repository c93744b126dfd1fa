# A noiseless TDC with uniform taps is not linear

## Symptom

The model's closed-loop check ran noiseless with uniform 8 ps taps, equal gains on both slopes and a fixed reference modulation, against the discrete-time closed form (4.90 MHz, 1.01 dB). With 16 ps of modulation it read 4.45 MHz and 0.29 dB, with 8 ps 3.32 MHz and 0.33 dB, and with the modulation scaled so that the TDC always saw 2 taps, 4.72 MHz and 0.89 dB, 5.30 MHz and 0.61 dB at 1.5 taps, and lock was lost at 2.5 taps (model, synthetic tt fit with uniform taps).

## Cause

The TDC is a quantiser with a step of two error units a tap and a range of about three taps either side of the lock point. Inside the bandwidth the loop cancels most of the modulation, so the TDC sees well under a tap and acts as a sign detector with several times the nominal gain. Near the bandwidth its describing function moves by 5 to 13% with the amplitude, and the range leaves no amplitude at which it settles.

## Fix

The check dithers the TDC with Gaussian jitter of half a tap (every other source off), which makes its mean characteristic a straight line to within about 1%. The same run then reads 4.86 MHz and 1.01 dB. The noiseless step response stays the model's check against the transistors.
