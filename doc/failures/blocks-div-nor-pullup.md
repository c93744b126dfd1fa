# Divider modulus flop pull-up wired in parallel

## Symptom

No run showed it, and with this slip alone N = 10 and 11 counted right at tt with a 5.0 GHz clock. While the miscount in the divider's first run was traced, the netlist of the modulus flop's input stage was read line by line, and its two data pull-up devices (qb and modb) were found in parallel under a two-input NOR pull-down.

## Cause

A wiring slip: the modb device's source went to vdd instead of to the qb device's drain. With qb high and modb low, both networks conduct while the clock is low, so mx is set by a ratio of two 2-fin stacks instead of being driven to a rail.

## Fix

The pull-up is now in series, qb at vdd, then modb, then the clock device next to mx. The runs named in the note on the swallow flop's charge sharing were made with this fix in place.
