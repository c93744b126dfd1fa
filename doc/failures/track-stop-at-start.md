# Track bench stopped at the start

## Symptom

The first `make track` runs at tt, ss and ff, at 8130ec7, all ended 258.4 ns into the deck, 64.6 reference periods
after time zero. From the match the lock flag had risen at TRACK cycle 37 at every corner, 27 cycles before the
end, and the runs from 6 fine codes below the match were still at cycles 60 to 64 with errors of -1 and -3. The
bench then stopped with "stopped without lock held".

## Cause

The deck stops its transient when the lock pin passes vdd/2 and then runs the hold. The run starts from zero with
uic, and the buffer that drives the lock pin rises to about vdd/2 in its first picosecond before it settles low, so
the stop fired at 1 ps and the hold ran from there.

## Fix

The stop is armed only 16 reference cycles into the run (ngspice's stop with two conditions, `when time > T when
v(lock) > vth`), well before the 32 qualifying cycles that lock needs. The hold is 32 cycles and the spur is taken
over the last 24 of them, which keeps the runs within the session's time.
