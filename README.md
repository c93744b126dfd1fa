# LASMA

LASMA is a 2.5 to 3.5 GHz all-digital clock multiplier for the clock and strobe timing of a DRAM interface PHY, on
the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by an integer N from 10 to 14 and
delivers two phases, 0 degrees for the clock tree and 90 degrees for the strobe tree, each into a 20 fF load.
A ring DCO is steered through three 6-bit capacitor banks. The middle and fine banks hang behind series bridging
capacitors, so the fine step is a small fraction of the fine unit's own step (multi-stage capacitance shrinking).
The analog blocks are hand-written SPICE, the loop logic is synthesisable SystemVerilog, and the tools are C++.

```
ref_in -> lasma_refrx -> ref_clk -----------------> lasma_tdc start      +--------- lasma_logic ----------+
                            +-----------------------------------------> | clk_ref: PI filter, lock, regs |
                                                    lasma_tdc q0..q7 -> | TDC word read on clk_ref fall  |
        fb_clk -> lasma_tdc stop ------------------------------------> +----+---------+---------+------+
          ^                                                      coarse[5:0] middle[5:0] fine[5:0] s[2:0]
   lasma_retime <- lasma_div (TSPC, /N) <- buf <- p180                    v         v         v       |
          ^                                    lasma_dco: 4-stage pseudo-differential ring  <--------+
          +-------------------- buf <- p45     coarse on the nodes, middle behind Cb1, fine behind Cb2
                                               p0 -> buf -> clk0 (20 fF)    p90 -> buf -> clk90 (20 fF)
```

## Results

Every figure below is from the schematic (hand-written SPICE on the kit's models, with estimated wire loads and no
extraction). Each was printed by the bench named in its row in the CI run of this landing
(`signoff run signoff/lasma.toml` on a clean clone, verdict SIGNOFF OPEN with every open item in
`signoff/pending`), and the same figures came out of each bench run alone with
`signoff sim signoff/lasma.toml BENCH --corner X`. The limits are the specification's.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency, all banks at most capacitance | at most 2.3 GHz | 1.369 GHz | 0.915 GHz | 2.100 GHz | dco |
| DCO highest frequency, all banks at least capacitance | at least 3.7 GHz | 5.556 GHz | 4.077 GHz | 7.488 GHz | dco |
| smallest overlap at a coarse overflow | at least 0 | 25.8 MHz | 17.3 MHz | 36.0 MHz | dco |
| smallest overlap at a middle overflow near 3.5 GHz | at least 0 | 6.4 MHz | 9.7 MHz | 3.6 MHz | dco |
| average fine step near 3.5 GHz (span over 63 steps) | at most 500 kHz | 212 kHz | 289 kHz | 131 kHz | dco |
| closed loop on transistors holds lock, 3.0 GHz | 1 | 1 | 1 | 1 | loop |
| reference spur at 3.0 GHz | at most -33 dBc | -74.5 dBc | -69.7 dBc | -74.9 dBc | loop |
| power from both supplies, in lock at 3.0 GHz | at most 12 mW at tt | 2.50 mW | 1.71 mW | 3.76 mW | loop |
| settling run reaches and holds lock | 1 | 1 | 1 | 1 | settle |
| settling time from a 10-code phase error and a 6-code frequency error | | 276 ns | 300 ns | 260 ns | settle |
| TDC tap, mean | 6 to 12 ps (plan) | 8.34 ps | 11.20 ps | 6.46 ps | tdc |
| TDC words decoded with the wrong sign over a reference period | 0 | 0 | 0 | 0 | tdc |
| reference receiver duty cycle | 45 to 55% | 50.04% | 50.11% | 49.96% | refrx |
| retiming flop setup and hold margins at 3.5 GHz | at least 0 | 145, 114 ps | 120, 114 ps | 154, 112 ps | retime |

Lock time, bandwidth, peaking, jitter, phase spacing and the model's agreement are not measured yet: the
C++ model, the full sequencer and the phase bench are still to be built, and `signoff/pending` lists them.
The plots `doc/dco_tuning_tt.png` and `doc/loop_lock_tt.png` show the DCO's bands and the transistor loop's
response to its phase step at tt (schematic). `doc/plots/make_plots.py` generated both from the CI run's dco and
loop run folders at tt.

### CPU time a corner

CPU seconds of the ngspice runs, as each bench printed them (cpu_s) in the CI run, with eight benches sharing the
eight cores. The whole CI run took 27.6 minutes.

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| dco | 11.7 min | 11.8 min | 12.0 min | 15 min |
| loop, ten-cycle transistor deck alone (tt) | 15.0 min | | | 25 min |
| loop, whole bench with its block benches | 25.3 min | 25.6 min | 25.3 min | |
| settle, whole bench with its block benches | 15.6 min | 16.0 min | 14.7 min | 25 min |
| tdc | 5.2 min | 5.1 min | 4.8 min | |

The loop deck holds 759 transistors (lasma_top with 735, and four kit buffers of six on the logic's divider and
lock outputs), over the plan's 700. The TDC takes 160, because a tap needs two inverters to keep its flops from
flipping in pairs, and the DCO 380, of which 108 are the 18 kit bit buffers.

## Running

Everything runs from the top of the work tree. On a fresh machine of this kind, these two commands do all the
set-up themselves (the tools are built from source on first use):

| What | Command |
|---|---|
| main job: the closed loop on transistors at the typical corner | `make loop CORNER=tt` |
| the project's tests | `make test` |

Other targets:

| Target | Runs |
|---|---|
| `make dco CORNER=ss TEMP=125` | the DCO bench: band ends, every coarse overflow, every middle overflow near 3.5 GHz, fine sweep |
| `make settle CORNER=tt` | the settling run from preset codes with a phase error |
| `make tdc CORNER=tt` | TDC taps and the decoded sign over a whole reference period |
| `make tools` | the measurement program, the sizing tool and the co-simulation models |
| `make banks` | regenerates the bank capacitor values from the sizing tool's configuration |

The plots are remade with `python3 doc/plots/make_plots.py DCO_TABLE LOOP_RUN_FOLDER doc tt`, which needs
matplotlib from PyPI (CI does not run it).

CORNER is tt, ss or ff, as the sign-off defines them. TEMP overrides the corner's temperature. A bad corner name,
a missing tool, or a simulation that did not reach its end stops with an error and a non-zero exit.

## Sign-off

The project needs the `signoff` command, which is installed on the machine, and its configuration
`signoff/lasma.toml`. `signoff run signoff/lasma.toml` runs every bench at every corner and judges each figure
against the specification's limits. Only a last line of SIGNOFF PASS is signed off. Rows that are not met yet,
and parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Layout of the work tree

| Folder | Holds |
|---|---|
| spice/ | the six blocks, one subcircuit a file, lasma_top.sp, and the generated bank values |
| benches/ | the ngspice decks and bench scripts, the co-simulation wrappers and the behavioural models |
| rtl/, tb/ | the logic and its testbenches |
| tools/ | mack (bank sizing) and lasma_meas (the benches' measurements) |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | the project's test suites, cases and fixtures |
| doc/ | the datasheet, the design review, design-failure notes and plots |
