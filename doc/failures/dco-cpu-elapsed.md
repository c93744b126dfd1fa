# The dco bench counted elapsed time as CPU

## Symptom

With its runs side by side, the dco bench printed cpu_s = 1451.8 at tt, while /usr/bin/time gave the whole `signoff sim` 1273.1 s of user time (schematic, signoff sim of the dco bench at tt in a clone, on a machine shared with other runs). The log of the middle run dco_middle_1 read 202.7 s of analysis time against 159.8 s of user and system time for that ngspice.

## Cause

The bench summed ngspice's "Total analysis time", which is elapsed time. It equals the CPU only while a run has a core to itself, so runs side by side, or a bench that shares the cores in CI, counted their waiting too.

## Fix

benches/dco_codes.sh records each run's user and system time as lasma_ngspice measures it, as the other benches count their CPU, and cpu_s sums those. With one run at a time, the two measures agreed within 0.5 s over the bench (969.9 s against 969.5 s in the signoff sim run at tt before the change).
