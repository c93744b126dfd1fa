# Reset test reported unknown outputs that were known

## Symptom

The reset case of tb/lasma_logic_tb.sv failed 204 of 209 checks with messages such as "unknown output after reset, no clock: coarse 100000 middle 100000 ...", while every printed value was a plain 0 or 1.

## Cause

In Icarus 13, `$isunknown` gave wrong results when its result was stored in a variable of an automatic task, and the same call passed straight as a task argument worked. A `case` statement on a string variable also failed at run time (a VVP operand width error) and silently ran the first branch for every case name.

## Fix

The testbench reduces the outputs with XOR and compares with `!== 1'bx`, which is X for any X or Z bit, and selects cases with an `if` chain on the string. The behavioural DCO uses the same test on its codes. The reset case then passed, and each of these mutations of a copy of the RTL made it fail: the capture flop reset to X (caught through the STATUS register read), and the PI filter's reset made synchronous.
