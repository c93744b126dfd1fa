# Block bench runs that ngspice stopped or slowed

## Transient run twice

A deck with a .tran line and run in its control block ran the transient twice in batch mode, which doubled the CPU time. The bench now writes the tran command into the control block and no .tran line.

## Slow steps on the kit buffer

The receiver's deck, with a kit BUFx2_ASAP7_75t_R as the logic's clock input, took 14 Newton iterations a time point and 31 s. The kit cell's extracted parasitics hold resistors of a few micro-ohms, on which the default 1 pA current tolerance is never met. With `.option abstol=1e-10` the same deck took 2 iterations a point and 3.8 s, and the delay agreed to seven digits. On the divider's deck, delays moved by less than 1 fs. Every deck of the bench sets that option.

## Time step too small

With the step limited to 6.7 ps (50 steps a cycle at 3.0 GHz), trap stopped with "Timestep too small" on the clock buffer's input or inner node: with the kit buffer at tt, and with the bench's own buffer at ff. At 3 ps and 4 ps both ran to their end. The counting runs limit the step to 3 ps, and the phase buffers in the bench are its own devices at the kit buffer's strength. A modulus pin driven straight from a voltage source stopped a run at ss with a 1 GHz clock ("trouble with node vs2#branch"), and a 100 ohm source resistor cured it.

## Rows with the same time

When a source breakpoint fell within 1e-17 s of the stop time, wrdata printed two rows whose times agree to all printed digits, and lasma_meas refused the file as time not increasing. The bench stops each run a quarter period after a clock edge and lets its sources run 1 ns past the stop.
