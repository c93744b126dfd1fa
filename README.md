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

RESULTS_TABLE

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
