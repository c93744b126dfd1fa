# Ring noise from the DCO's own netlist

The model bench takes the noise currents into ring node p0 from the whole DCO as the netlist draws it. The node-noise
deck instantiates `lasma_dco` from the netlist that the bench is given, with the bank values of
`spice/lasma_dco_banks.inc`, and holds its eighteen code pins at the noise codes. A voltage source holds each of the
eight ring nodes, p0 to p315, at its level for the bias point, and p0's source current is read through a
current-controlled voltage source. The levels of all eight nodes come from the ring's own transient, at 64 points over
one cycle before the kicks. Each bias point is one `.noise` run from 1 kHz to 10 THz, five points a decade, on
ngspice's default sparse solver, since KLU gives wrong `.noise` results. The runs go in decks of eight points.

Nothing of the DCO's structure is written into the bench. The deck names only the DCO's ports, as the ring run's deck
does. The noise groups, the vectors they hold and the groups read at the carrier's harmonics all come from what
ngspice writes, so a change to the DCO's schematic reaches the deck as it is.

## How the groups are formed

After each run the deck writes ngspice's spectral plot whole to a raw file, and `lasma_meas noisegroups` reads it. You
can't sum the parts inside ngspice. With the kit's OSDI devices ngspice gives some parts one name twice, for example
two `_id` vectors of one transistor, and a reference by name reaches only one copy. In a probe of the DCO at tt with
its nodes held at one set of levels, 72 of the 900 such pairs were not zero in their first copy, and a reference by
name returned the zero copy of some of them. The kit cells' own parasitic resistors also carry a `%` in their names,
which ngspice's expressions do not take.

`noisegroups` sorts the vectors by name alone. A vector is a device's own line when another vector's name is its name,
an underscore and more. Own lines are left out, and every other vector is a part, summed into its device with both
copies of a twice-named part. The device's group is its first-level instance inside `xdco`, so every device under
`xdco.xb3` is group `xb3`. The bench fails when any device lies outside `xdco`, when a point gives other devices than
the first, or when the devices do not sum to ngspice's `onoise_spectrum` within 1e-4 at every frequency of every
point.

`ringnoise` takes each device as a source of its own and reports the shares by instance. The devices must stay apart
until each has gone through the ISF. A source's flicker goes through the ISF's mean, and the pull-down of an inverter
is noisy in one half of the cycle and its pull-up in the other. Summed into one column they would cancel in that mean.
On the spectra of this run at tt, the instances as columns gave a DCO flicker corner of 12.5 kHz, and the devices as
columns 922 kHz.

A device whose density, averaged over the cycle, more than doubles from 100 MHz to 1 GHz is read at the carrier's
harmonics, as a current coupled through capacitors must be. A driver, flat there, is fitted below the carrier as
before. Instances whose every device is zero at every point and frequency are dropped and named in the bench's log. At
tt these are the twelve inverters that neither drive nor load p0, since the held nodes isolate them. The bit buffers
and the other seven banks reach p0 through the shared switch lines. Their density still rises at 10 THz, at most
5.3e-4 of the node's whole noise there, so `ringnoise` bounds them by their density at the sweep's end (`--faint-share
1e-3`) instead of refusing them. Past 10 THz every device's density rises in the model, the drivers' too, so no longer
sweep would bound them better.

## Figures at tt

The old figures come from the model bench of the CI run of 1ff1b1b, on the deck that rebuilt p0's stage. The new ones
come from `signoff sim signoff/lasma.toml model --corner tt` at 64b0d27 with LASMA_JOBS=3. Both are model figures on
the schematic. The two runs wrote the same ISF and the same bias levels of p0, p135 and p180.

| Figure | Old | New |
|---|---|---|
| dco_white_dbc_hz | -93.0359 | -93.0353 |
| dco_flicker_corner_hz | 922009 | 921884 |
| node_white_a2_per_hz | 5.85097e-22 | 5.85168e-22 |
| node_flicker_corner_hz | 2129900 | 2129643 |
| jitter_ps | 1.75741 | 1.80933 |
| jitter_dco_white_ps | 1.46447 | 1.469 |
| jitter_dco_flicker_ps | 1.46359 | 1.48798 |
| node-noise decks' CPU | 1.0 s | 30.4 s |
| cpu_s | 331.3 s | 398.4 s |
| cpu_tree_s | 402.9 s | 485.2 s |

| Share of phase noise, % | Old groups | White, old | White, new | Flicker, old | Flicker, new |
|---|---|---|---|---|---|
| xb3, main inverter into p0 | main_n, main_p | 40.459 | 40.453 | 89.077 | 89.077 |
| xx0b, cross inverter into p0 | cross_n, cross_p | 57.013 | 57.006 | 10.923 | 10.923 |
| xk0, bank on p0 | switches, bias | 2.528 | 2.529 | 0 | 0 |
| xdc0 to xdf5, bit buffers | none | none | 0.0118 | none | 0 |
| xk45 to xk315, other banks | none | none | 5.9e-5 | none | 0 |
| xa0 and xx0a, loads of p0 | none | none | 7.9e-6 | none | 0 |

The node's white density rose by 0.012%, and the DCO's white phase noise by 0.014%, which the bit buffers and the
other banks account for. The flicker power is unchanged to 1e-5. Both corners fell by the same few hundredths of a
percent only because the white noise under them rose.

The jitter rose by 0.052 ps, and not from the noise. The fit files of the two runs differ only in the two noise
figures, and the model on this tree gives 1.80965 ps on the old fit and 1.80933 ps on the new one. The rise comes from
the model's and the logic's changes between the two commits (the coarse search that decides early). The difference of
0.0003 ps between the two fits is the scatter of the seeded model run. Its white source alone moved by 1.2% for an
amplitude change of 0.007%, which only a new sample path through the loop's quantized decisions can do.

The node-noise decks now cost about 30 s of CPU at tt, against 1 s for the stage alone. The flips took 291 s against
228 s, since this run went with three threads and the CI run with one. The flips are not part of this change.

## Every corner

The whole CI run of 656a484 ran the new deck at every corner. Beside the CI run of 1ff1b1b (model, schematic), the
DCO's white phase noise rose by a few ten-thousandths of a dB and the flicker power held to 1e-5. The jitter rose at
every corner with the coarse search's change, as at tt.

| Corner | dco_white_dbc_hz, old | new | dco_flicker_corner_hz, old | new | jitter_ps, old | new |
|---|---|---|---|---|---|---|
| tt | -93.0359 | -93.0353 | 922009 | 921884 | 1.757 | 1.809 |
| ss | -90.7635 | -90.7633 | 525387 | 525356 | 2.099 | 2.129 |
| ff | -95.3663 | -95.3659 | 1467790 | 1467652 | 1.375 | 1.382 |

At ss the shares by instance read 41.0% (xb3), 57.1% (xx0b) and 1.9% (xk0) of the white noise and 92.7% and 7.3% of
the flicker, against 41.0%, 57.1% and 1.9%, and 92.7% and 7.3%, for the old deck's groups taken together.

## What was not run

The ring fault's model bench ran the new deck at every corner in the same CI run and was caught at ss as before. The
whole test set passed there with 699 cases and the one listed miss of the model's suite, and the noise suite's deck
runs the kit's models through the same grouping as the bench.
