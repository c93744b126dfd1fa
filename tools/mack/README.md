# mack, the DCO bank sizing tool

mack sizes the middle and fine banks of the LASMA ring DCO. The coarse bank sits on each ring node. The middle bank hangs behind bridge cb1 on a middle node, and the fine bank behind bridge cb2 on a fine node off the middle node. You choose the ring node, the coarse unit, the bridges and the parasitics, and give two targets, the middle bank's span and the fine bank's average step. mack solves the middle and fine unit capacitors on the exact nested equations and writes them, with the other bank values, as SPICE parameters in spice/lasma_dco_banks.inc.

## Equations

The equations follow the paper on a 2.4 GHz LC digitally controlled oscillator at near-threshold supplies with multi-stage capacitance shrinking (MACK), Electronics, 2019, vol. 8, article 1336, Section 2.1 and Appendix A. mack uses the plain series-bridge form without that paper's attenuating capacitor.

A bridge Cb in series with a node of capacitance C presents Cb·C/(Cb + C) to the node in front of it. A small step ΔC on the bridged node therefore reaches the front node as

    ΔC · (Cb / (Cb + C))²

and two stages in cascade multiply their shrink factors. A 4 fF unit behind a 500 fF bridge steps by 375 aF on a 1134 fF bank and by 281 aF on a 1386 fF bank.

The ring capacitance at a set of codes is

    C_fine = c_fine_par + fine bank
    C_mid  = c_mid_par + middle bank + cb2·C_fine / (cb2 + C_fine)
    C_tot  = c_node + coarse bank + cb1·C_mid / (cb1 + C_mid)

Bit i of a 6-bit bank code is 2^i units. A unit whose bit is 1 adds its unit capacitance, and a unit whose bit is 0 adds the unit in series with c_off_unit. The ring frequency is taken as f = f_size · C_tot(sizing codes) / C_tot, where the sizing codes are coarse_size, middle 32 and fine 32.

The sizing law treats the ring frequency as inversely proportional to the ring node's capacitance. A ring's delay also has a part that no node capacitance sets, so take c_node as the value that makes the law fit the DCO bench (for example from the frequencies at two coarse codes), not as the node's extracted capacitance. The transistor bench, not mack, gives the figures that are held to the specification's rows.

The quantisation noise of a fine step Δf_step at a reference f_ref, at offset f_m, is the paper's Equation 2 in its introduction:

    L(f_m) = (1/12) · (Δf_step / f_m)² · (1/f_ref) · sinc²(f_m / f_ref),   sinc(x) = sin(πx)/(πx)

A 7.3 kHz step at a 50 MHz reference gives about -131 dBc/Hz at 1 MHz.

## Usage

Build with `make mack` (build/bin/mack). Regenerate the bank file with `make banks`, which runs

    build/bin/mack size --config tools/mack/lasma_dco.cfg --out spice/lasma_dco_banks.inc

Never edit spice/lasma_dco_banks.inc by hand. Edit the values in tools/mack/lasma_dco.cfg and run `make banks` again.

The size command solves the middle and fine units, writes the bank file and prints these results, all from the sizing law above rather than from transistors.

| Result | Meaning |
|---|---|
| cu_middle, cu_fine | solved units in fF |
| middle_span | achieved middle span as a fraction of f_size |
| fine_step | achieved average fine step in kHz |
| fine_span | smallest fine span over the middle step that follows it, in middle steps, over every coarse and middle code, with the codes where it occurs |
| quantisation_noise | noise of the fine step at a 250 MHz reference and 1 MHz offset, in dBc/Hz |
| f_max, f_min | frequency with every bank at code 0 and at code 63 |

The fine span must be at least 3 middle steps, and mack prints a warning on stderr when it is not. mack exits with 1 on a missing, unknown, repeated or garbled key, a value out of range, or targets that the bridges can't reach, and then writes no bank file.

| Command | Result |
|---|---|
| `mack size --config FILE --out FILE` | solve the middle and fine units and write the bank file |
| `mack check --config FILE --banks FILE` | recompute the targets from a bank file, exit 1 when they are missed by more than 1 ppm or a chosen value differs |
| `mack shrink --unit U --bridge CB --node C` | one-stage step seen in front of the bridge, in fF |
| `mack noise --step HZ --fref HZ --offset HZ` | quantisation noise in dBc/Hz |

## Configuration

The file holds `key = value` lines. A `#` starts a comment. Every key below must be present exactly once, and values are plain numbers (3.5e9, never 3.5G).

| Key | Unit | Meaning |
|---|---|---|
| f_size | Hz | ring frequency at the sizing codes |
| coarse_size | code | coarse code at f_size, an integer from 0 to 63 |
| c_node | fF | ring node capacitance with no bank, from the DCO bench |
| cu_coarse | fF | coarse unit capacitor |
| c_off_unit | fF | off-switch capacitance in series with each open unit of every bank, may be 0 |
| cb1 | fF | bridge from the ring node to the middle node |
| cb2 | fF | bridge from the middle node to the fine node |
| c_mid_par | fF | parasitic capacitance of the middle node |
| c_fine_par | fF | parasitic capacitance of the fine node |
| middle_span | fraction | (f at middle 0 − f at middle 63) / f_size, fine at 32 |
| fine_step_hz | Hz | (f at fine 0 − f at fine 63) / 64, middle at 32 |

The average fine step is the fine bank's span over its 64 codes, as in the specification's fine-step row.

## Bank file

spice/lasma_dco_banks.inc holds these parameters, and the DCO netlist uses these names only.

| Parameter | Unit | Meaning |
|---|---|---|
| cu_coarse | F | coarse unit capacitor |
| cb1 | F | bridge from the ring node to the middle node |
| cu_middle | F | middle unit capacitor |
| cb2 | F | bridge from the middle node to the fine node |
| cu_fine | F | fine unit capacitor |

Capacitances are written with the f suffix (for example `.param cb1=3f`). The values are nominal, so the netlist multiplies each capacitor by {cscale}.

## Tests

Run `tests/suite_mack.sh`. It builds mack and its equation tests, checks the one-stage closed form, the product of two stages and the quantisation-noise formula against the figures above, sizes tools/mack/lasma_dco.cfg and the cases in tests/cases/mack and feeds each result back through `mack check`, and confirms that every garbled config is refused with exit 1. Its last case fails when spice/lasma_dco_banks.inc no longer matches tools/mack/lasma_dco.cfg, so run `make banks` after every edit of the config.
