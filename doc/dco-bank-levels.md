# DCO bank node levels

Each bank on a ring node (lasma_dco_bank) has two inner nodes: `mid`, behind the bridge Cb1, and `fine`, behind Cb2. Only capacitor top plates touch them. The bank switches sit on the cells' bottom plates, behind the cell capacitors, so no junction or channel of a switch can set the level of either node. Without a device of its own, each node has no DC path, and the operating point that every bench starts from fails (doc/failures/dco-bank-floating-nodes.md).

## The leaker

Each node carries an off nmos_rvt of one fin (Nmid and Nfine) with its gate, source and bulk on vss and its drain on the node. The kit has no resistor, so a transistor is the only device that can give the node a DC path.

The device acts as a rectifier. Above ground it carries only its off current. When the node dips below ground, the drain acts as the source and the channel turns on with a gate drive equal to the dip, so the device pulls the node up until the lowest point of its swing sits near ground. The node's mean then settles about half a swing above ground (170 to 190 mV on a middle node and 28 to 34 mV on a fine node), where the leaker barely conducts and nothing on the node is forward biased. The level is set by the swing and not by the leakage, which varies by a factor of more than 250 over the corners.

One fin of rvt is the smallest and least leaking nmos in the kit. A DC sweep of one device on each corner's models and temperature gave these figures (schematic).

| Corner | Off current at 0.35 V | Conductance at 0 V | Current at -0.3 V | Capacitance |
|---|---|---|---|---|
| tt, 25 °C | 7.5 pA | 0.20 nS | 0.46 uA | 0.0113 fF |
| ss, 125 °C | 0.24 nA | 5.7 nS | 0.81 uA | 0.0106 fF |
| ff, -40 °C | 0.9 pA | 5.5 pS | 0.27 uA | 0.0120 fF |

The capacitance is the gate-drain overlap alone, since the kit's models carry no junction capacitance. It is a fourteenth of the node's estimated wire load, and no kit device has less. The conductance at 0 V is what the operating point sees, and 5.5 pS at ff still gives a converged operating point with both nodes at 0 V. The current at -0.3 V sets how fast a node that starts below ground is lifted, and it varies by only a factor of three over the corners.

The leaker's noise is far below the resistor's. In its settled state it carries at most the off current, whose shot noise is under 0.01 pA/√Hz at ss against 0.13 pA/√Hz of thermal noise from a 1 MΩ resistor at 25 °C (both estimates from the currents above). The node's level noise is bounded by kT/C on about 100 fF, about 0.2 mV rms, and the runs below show that a change of 100 mV in the level moves the frequency by less than half a fine step, since the bank capacitors are linear.

## Start in silicon

A bench starts the ring from initial conditions, but in silicon the supply ramps with every bridged node centred on
0 V. The leaker then conducts only on the part of each cycle when the node dips below ground, and from such a start
that is a few nA. The middle nodes must rise by about half their swing, about 170 mV on some 200 fF (the bank of the ring of 8-fin units), so the lift
takes tens of microseconds or more, longer than lock from reset. These figures are estimates from the leaker's
currents in the table above, and no run of the start was made.

The lift does not disturb lock. The runs below bound the frequency's dependence on the level at under half a fine
step for 100 mV of lift, and that drift is slow against the loop's bandwidth, so TRACK follows it as it follows any
other drift. The leakers' shot noise at a few nA is about a third of the noise current of the 1 MΩ resistors that
they replaced, and it falls as the lift ends.

## Levels and drift

`make dco-levels CORNER=tt` (or ss, ff) runs benches/dco_levels.sh. It fits the corner's DCO law, takes the law's coarse code for 3.0 GHz, and holds the middle code at 31 for 150 ns from the start and at 32 for the next 150 ns, with the fine code at 32. The step from 31 to 32 changes every middle bit. The run uses one time step of 5.9 ps throughout, 56 steps a cycle. ngspice's `meas tran ... avg` gives the mean of the middle and fine nodes of the banks on p0 (`mid0`, `fine0`) and p180 (`mid180`, `fine180`) in 10 ns windows. p0 starts low and p180 starts high, so the two banks start from opposite ends of their swing. lasma_meas gives the frequency in the same windows, over each hold's two halves after its first window (10 to 80 ns and 80 to 150 ns after the start or the step), and in two-cycle windows about the step. The drift is the second half's frequency less the first half's. The bench writes its tables and figures to build/dco/CORNER/levels.txt.

The runs below were made with the 1 MΩ resistors at commit c12497d and with the leaker at commit a65d4cc, one run a corner, schematic. Both commits carry the ring of four units an inverter that the ring of eight units replaced at the same fins. The bank is the same on both rings, and both run at 3.4855 GHz at the phase bench's codes at ss, but these levels were not recorded again on the ring as built. Each run took 16 to 19 minutes of CPU for the 300 ns transient and 18 to 21 minutes with the law's fit.

| Corner, netlist | Coarse code | Frequency, start | Drift after start | Middle step | Drift after step | Fine step | Bench CPU |
|---|---|---|---|---|---|---|---|
| tt, resistor | 17 | 3042.423 MHz | -2.8 kHz (-0.02 steps) | -3.394 MHz | 5.5 kHz (0.04 steps) | 143.2 kHz | 1142 s |
| tt, leaker | 17 | 3042.173 MHz | -2.1 kHz (-0.01 steps) | -3.387 MHz | 0.2 kHz (0.00 steps) | 145.4 kHz | 1127 s |
| ss, resistor | 6 | 2997.601 MHz | 17.2 kHz (0.08 steps) | -4.690 MHz | 21.4 kHz (0.10 steps) | 220.2 kHz | 1052 s |
| ss, leaker | 6 | 2997.258 MHz | -17.5 kHz (-0.08 steps) | -4.618 MHz | -4.0 kHz (-0.02 steps) | 223.4 kHz | 1059 s |
| ff, resistor | 37 | 3023.906 MHz | 9.3 kHz (0.10 steps) | -2.528 MHz | -6.6 kHz (-0.07 steps) | 94.9 kHz | 1227 s |
| ff, leaker | 37 | 3023.750 MHz | 39.0 kHz (0.40 steps) | -2.539 MHz | -23.0 kHz (-0.24 steps) | 97.1 kHz | 1238 s |

The frequency at the start is the second half of the first hold. The fine step is the law's fine gain at its codes for 3.0 GHz, and the drifts are given in those steps.

The levels, in millivolts, are the means over the first window and over the last window of each hold.

| Corner, netlist | mid0 | mid180 | fine0 | fine180 |
|---|---|---|---|---|
| tt, resistor | 174.1, 41.7, 10.2 | -169.7, -38.5, -7.4 | 29.4, -2.1, -3.6 | -28.6, 2.3, 3.7 |
| tt, leaker | 183.4, 181.6, 169.8 | -152.4, -56.6, -34.0 | 32.2, 31.8, 29.7 | -26.7, -9.8, -5.7 |
| ss, resistor | 165.9, 49.5, 14.9 | -159.5, -43.9, -13.0 | 28.1, -0.5, -3.4 | -26.9, 1.4, 3.9 |
| ss, leaker | 173.7, 169.8, 166.6 | -145.4, -36.1, -12.1 | 30.4, 28.8, 27.6 | -25.3, -4.9, -0.6 |
| ff, resistor | 180.2, 34.5, 6.8 | -176.6, -33.0, -6.2 | 30.2, -3.3, -3.5 | -29.6, 3.2, 3.5 |
| ff, leaker | 191.7, 192.7, 181.3 | -150.8, -67.5, -53.0 | 33.6, 33.7, 31.7 | -26.4, -11.8, -9.3 |

With the resistors every node's mean decays towards 0 V with a time constant of about 100 ns (1 MΩ on about 100 fF), so at 300 ns the middle nodes are still 6 to 15 mV from it. With the leaker, the nodes that start at the bottom of their swing (mid0, fine0) stay there, and those that start at the top (mid180, fine180) are lifted quickly at first and then ever more slowly, by 98 to 133 mV over the 300 ns. The runs end with mid180 still 180 to 234 mV below mid0, so the lift is not finished, and these runs do not show how long it takes. Neither netlist's frequency follows these levels: every drift is within 0.4 fine steps, and within 0.1 fine steps at tt and ss.

## Frequency at the same codes

The leaker runs 0.16 to 0.34 MHz below the resistor at the same codes, about 1.3 to 1.9 fine steps at 3.0 GHz. The offset is constant over both holds, so it is a load and not a drift. To find its parts, benches/dco_codes.sh ran the ss codes of the table (coarse 6, middle 31 and then 32, fine 32) with 50 ns holds on the resistor netlist, on the leaker netlist, on a copy of the resistor netlist with 0.0106 fF beside each resistor, and on a copy with the resistors raised to 1 TΩ beside the same capacitance (schematic, in a scratch copy of the tree). Against the resistor netlist, the capacitance alone moved the frequency by -0.17 and -0.15 MHz at middle codes 31 and 32. With the resistors at 1 TΩ the shift was -0.31 and -0.33 MHz, and with the leaker -0.29 and -0.31 MHz. About half of the offset is therefore the leaker's capacitance, and the other half appears whenever the node's mean stays where the start left it, as with the leaker or 1 TΩ, instead of being pulled towards 0 V by the resistor.

The quick check of the DCO's rows ran benches/dco_codes.sh (`make dco-codes` with DCO_CODES_PERIODS=30) at the band ends and at the law's codes for 3.5 GHz (coarse 12, middle 19 at tt, coarse 2, middle 34 at ss, coarse 28, middle 28 at ff) on both netlists, schematic.

| Corner | Shift at the same codes | Coarse overlap, resistor and leaker | Middle overlap, 31 to 32 | Fine step at 3.5 GHz |
|---|---|---|---|---|
| tt | -0.23 to -0.89 MHz | 154.05 and 153.90 MHz | 7.944 and 7.904 MHz | 215.8 and 215.5 kHz |
| ss | -0.05 to -0.48 MHz | 240.25 and 240.04 MHz | 11.634 and 11.583 MHz | 285.6 and 284.0 kHz |
| ff | -0.10 to -1.00 MHz | 96.20 and 96.08 MHz | 4.693 and 4.702 MHz | 129.3 and 129.5 kHz |

The band ends moved by at most 1.0 MHz (ff, codes 0 0 0 at 7.49 GHz). The shift at the codes for 3.5 GHz is 0.9 to 1.4 fine steps at ss, so the two netlists do not agree within a fraction of a fine step, because of the offset above (doc/failures/dco-leaker-offset.md). The overlaps and the fine step are differences between codes and move by at most 0.6%, so the DCO's rows keep their margins at these codes. The DCO law is fitted on the ring as built, so the codes that the benches take from it carry the offset.

## Code step

The middle step takes effect within the two cycles that hold it. In every run the two-cycle windows from the second cycle after the change lie within the scatter of those before it (up to 1.6 MHz either way, which is the resolution of two cycles at 56 steps a cycle), and the frequency over the 140 ns that follow moves by at most 0.24 fine steps. The cycles of the change carry a phase kick whose sign depends on where in the cycle the bits switch. Over the first 10 ns window after the step it reads as an excess of 376 and 433 kHz at ss (resistor and leaker), which is an advance of 1.3 and 1.4 ps, and of -60 to 33 kHz at tt and ff. The bit lines cross mid-rail within 10 ps of each other (a 3 ns run of the same step at ss with the gate lines written out), which is far too short for the intermediate codes to account for it. The model's assumption that a code change acts at once holds for the frequency, and the kick is a phase step of at most about 1.4 ps in these runs.

Note that a fine step is the smallest frequency change the loop makes, so the drift after the step, at most a quarter of a fine step, stays below the loop's own resolution.

## The dco rows on the ring as built

The levels above were recorded on the ring of four units an inverter. On the ring of eight units with the leakers,
the dco bench of the CI run of 0d573e2 (schematic) read at ss: fmin 0.9146 GHz, fmax 4.0762 GHz, coarse overlap
17.11 MHz, middle overlap 9.22 MHz, fine step 287.4 kHz at 3.5 GHz; at tt 1.369 and 5.560 GHz, 24.6 MHz, 5.9 MHz,
213 kHz; at ff 2.099 and 7.486 GHz, 36.6 MHz, 3.1 MHz, 130 kHz. Every dco row was met at every corner in that run.
The levels and the drift after a start and after a middle step were not measured again on this ring.

The ring of 8-fin units doubles every bank capacitor and switch with the ring's fins, and its leakers stay at one
fin. Its dco bench in the CI run of 0c5704b (schematic) read fmin 1.366, 0.913 and 2.098 GHz, fmax 5.632, 4.130 and
7.595 GHz, coarse overlaps 25.5, 17.6 and 36.7 MHz, middle overlaps 6.1, 9.9 and 2.7 MHz, and fine steps 196, 279
and 126 kHz at tt, ss and ff. The levels were not recorded on this ring either. With twice the capacitance on each
node and the same leaker, a node that starts off its settled level moves half as fast.
