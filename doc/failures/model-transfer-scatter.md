# Transfer by correlation scatters by a decibel

## Symptom

With all sources on and the reference modulated at half the phase error's sigma (about 1 ps), eight successive 32768-cycle windows at 3 MHz read the closed-loop gain anywhere from -3.1 to -0.8 dB, and the bandwidth of four seeds spread from 3.3 to 4.1 MHz with 1.1 to 2.3 dB of peaking (model, synthetic tt fit, manual start at N = 12).

## Cause

The modulation must stay below the jitter's sigma, so the output's own noise near the bandwidth is comparable to the response in a window of that length. Reaching 0.1 dB that way would take about 25 times the cycles, well past the CPU budget of the model bench.

## Fix

Each modulated loop runs beside a plain twin with the same seed and the same history. Both draw the same random numbers cycle for cycle, so the difference of their DCO phases holds the response to the modulation with the common noise removed, and the correlation is taken of that difference. The same windows then scatter by about 0.2 dB, and four seeds give 3.61 to 3.78 MHz and 1.22 to 1.32 dB with 65536-cycle windows.
