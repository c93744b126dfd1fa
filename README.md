# LASMA

LASMA is a 2.5 to 3.5 GHz all-digital clock multiplier for the clock and strobe timing of a DRAM interface PHY, on
the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by an integer N from 10 to 14 and
delivers two phases, 0 degrees for the clock tree and 90 degrees for the strobe tree, each into a 20 fF load.
A ring DCO is steered through three 6-bit capacitor banks. The middle and fine banks hang behind series bridging
capacitors, so the fine step is a small fraction of the fine unit's own step (multi-stage capacitance shrinking).
The analog blocks are hand-written SPICE, the loop logic is synthesisable SystemVerilog, and the tools are C++.

```
ref_in -> lasma_refrx -> ref_clk -----------------> lasma_tdc start      +--------- lasma_logic -----------+
                            +-----------------------------------------> | clk_ref: calibration, PI, lock  |
                                                    lasma_tdc q0..q7 -> | TDC word read on clk_ref fall   |
        fb_clk -> lasma_tdc stop, logic clk_fb ----------------------> | clk_fb: edge count, watchdog    |
                                                                        +----+---------+---------+-------+
          ^                                                      coarse[5:0] middle[5:0] fine[5:0] s[2:0]
   lasma_retime <- lasma_div (TSPC, /N) <- buf <- p180                    v         v         v       |
          ^                                    lasma_dco: 4-stage pseudo-differential ring  <--------+
          +-------------------- buf <- p45     coarse on the nodes, middle behind Cb1, fine behind Cb2
                                               p0 -> buf -> clk0 (20 fF)    p90 -> buf -> clk90 (20 fF)
```

## Results

Every figure below names the bench that printed it in the last CI run of this landing (3168f35, `signoff run
signoff/lasma.toml` on a clean clone, with the project's tests beside it; the runs of db9d9cd and 98707fc printed
the same figures, the latter without the phase bench), and says whether it comes
from the schematic (hand-written SPICE on the kit's models, with estimated wire loads and no extraction) or from
the model (the C++ loop model around the Verilated logic, fitted by the model bench to that corner's schematic
block runs). The limits are the specification's.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| DCO lowest frequency, all banks at most capacitance | at most 2.3 GHz | 1.369 GHz | 0.915 GHz | 2.100 GHz | dco, schematic |
| DCO highest frequency, all banks at least capacitance | at least 3.7 GHz | 5.561 GHz | 4.077 GHz | 7.488 GHz | dco, schematic |
| smallest overlap at a coarse overflow | at least 0 | 25.5 MHz | 17.3 MHz | 36.0 MHz | dco, schematic |
| smallest overlap at a middle overflow near 3.5 GHz | at least 0 | 5.8 MHz | 9.7 MHz | 3.6 MHz | dco, schematic |
| largest \|0 to 90 degree spacing - T/4\| at the 20 fF loads, 3.5 GHz, 30 mismatch seeds (20 mV), no trim | at most 4 ps at ss | | **5.21 ps, missed** | | phase, schematic |
| average fine step near 3.5 GHz (span over 63 steps) | at most 500 kHz | 214 kHz | 289 kHz | 131 kHz | dco, schematic |
| closed loop on transistors holds lock, 3.0 GHz | 1 | 1 | 1 | 1 | loop, schematic |
| reference spur at 3.0 GHz | at most -33 dBc | -80.8 dBc | -75.8 dBc | -72.2 dBc | loop, schematic |
| power from both supplies, in lock at 3.0 GHz | at most 12 mW at tt | 2.50 mW | 1.71 mW | 3.76 mW | loop, schematic |
| model against transistors on the phase step, largest difference | at most 20% of the step | 2.5% | 0.8% | 15.4% | loop, model and schematic |
| settling run reaches and holds lock | 1 | 1 | 1 | 1 | settle, schematic and behavioural DCO |
| lock from reset, worst of N = 10 to 14 and 16 starting phases | at most 4 us | 3.02 us | 3.04 us | 3.14 us | model |
| bandwidth, N = 10 to 14 | 3 to 8 MHz | 3.90 to 4.40 MHz | 3.98 to 4.74 MHz | 3.62 to 3.95 MHz | model |
| peaking, largest of N = 10 to 14 | at most 1.5 dB | 1.17 dB | 1.24 dB | 1.13 dB | model |
| random jitter, 10 kHz to 100 MHz, worst of N = 10, 12, 14 (estimate from ISF and .noise) | at most 5 ps, stretch 3.5 ps | 2.29 ps | 2.86 ps | 1.83 ps | model (ss is the row) |
| logic bench failed checks, and unknown outputs after reset | 0, 0 | 0 (265 model checks, 32 Icarus cases), 0 | | | logic, model and Icarus |
| TDC words decoded with the wrong sign over a reference period | 0 | 0 of 72 | 0 of 71 | 0 of 73 | tdc, schematic |
| divider counts right, N = 10 to 14, at 3.0 GHz and at the search's fastest clock | 1 | 1 (3.93 GHz) | 1 (3.55 GHz) | 1 (4.50 GHz) | div, schematic |
| reference receiver duty cycle | 45 to 55% | 50.04% | 50.11% | 49.96% | refrx, schematic |
| retiming flop setup and hold margins at 3.5 GHz | at least 0 | 145, 114 ps | 120, 114 ps | 154, 112 ps | retime, schematic |

The jitter at tt and ff is printed by the same bench and judged only at ss, where the specification sets it. It
breaks down at ss (model, each source alone, largest over N) into 2.63 ps from the ring's white FM, 2.13 ps from
its flicker FM, and 0.80, 0.82 and 0.84 ps from the receiver, the TDC line and the retiming flop, each with the
logic's own fine dither. The TDC's mean tap is a design target of 6 to 12 ps, not a limit: 8.29 ps at tt, 11.18 ps
at ss and 6.43 ps at ff (tdc, schematic), with the lock point at flop 4's flip, 36.2, 48.7 and 28.0 ps after the
start. The tdc bench drives its pins with ramps as fast as the loop deck's edges (7 and 10 ps), which moved every
flip about 1.2 ps later than the 20 ps ramps of the previous landing and brought the model's agreement at ff from
22.9% to 15.4%. In the settling run the logic raised lock 284 ns (ss) and 296 ns (ff) after the reference started;
at tt the loop held its last 26 samples at one code next to the lock point, short of the lock detector's 32, so
the row's criterion (the logic in TRACK, frequency within 0.1% and every sample in range over the last 20 cycles)
is met but the flag had not risen when the run ended.

The phase bench draws a threshold offset of 20 mV sigma on every transistor instance, kit cells included, for 30
fixed seeds, with the ring, the phase buffers, the divider and the retiming flop as lasma_top connects them, at the
codes nearest 3.5 GHz (3.49 GHz with no offset) and no trim. The zero-offset sample's error is 0.09 ps, the
spacing's spread over the seeds 2.04 ps, and one seed of 30 reads 5.21 ps, over the specification's 4 ps; the next
worst reads 3.67 ps. The ring itself gives 1.90 ps of that spread and the buffers 0.56 ps, so the row is open in
`signoff/pending` until the ring's inverters are built of more repeated units (design review DR-4).

Both planted faults were caught in that run: the sign slip in TRACK's re-centring failed the logic bench, and the
regular-threshold pull-up in the ring's main inverter failed lock_time at ss (the search on that ring's fitted law
visited up to 3.21 GHz, every run at N = 13 and 14 ended in cal_fail, and the model printed the 40 us bound). The
DCO law's probe found that ring 1.30 to 1.33 times slower than the ring constants' estimate at each corner and sized
the law's holds from it, so the law took one run there.

The plots `doc/dco_tuning_tt.png` and `doc/loop_lock_tt.png` show the DCO's bands and the transistor loop's
response to its phase step at tt (schematic), from an earlier landing's runs; `doc/plots/make_plots.py` generated
both. A plot of lock from reset and one of phase noise by source are not made yet.

### CPU time a corner

CPU minutes of the ngspice runs, as each bench printed them (cpu_s) in the CI run of 98707fc,
with eight benches sharing the eight cores. The model bench's own lasma_model run, whose five bandwidth runs go to
child processes side by side, is not counted. That run took 39.4 minutes on 8 cores: 35 s to build, sign-off's
bench runs 33.6 minutes with the project's tests beside them, and its two planted faults 5.2 minutes. It ended
SIGNOFF OPEN, with every failing item on the pending list and both planted faults caught. The CI run before this
landing (d0d2a52) took 48.5 minutes, and the two before that 44.5 and 42.2 minutes on the same decks, since this
machine's speed moves by 20 to 25% between runs; against that spread the 45 minutes leave 5.6 minutes of margin.
The next landing (db9d9cd) added the phase bench at ss, which printed 11.2 CPU minutes (31 runs, one after another),
and its CI run took 41.8 minutes: bench runs 36.1 minutes, the two faults 5.0 minutes, with the same figures and
the same CPU a bench or up to 25% more (model and tdc benches 8.2 to 8.9 minutes a corner). The last run (3168f35, with the start-up file fix) took 40.1 minutes: bench
runs 34.0 minutes, the two faults 5.5 minutes.

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| dco | 25.3 min | 25.2 min | 25.8 min | 15 min |
| loop, with its noiseless model block runs, law check, ten-cycle deck and model comparison | 20.7 min | 22.8 min | 20.5 min | 25 min |
| settle, with its block runs | 16.9 min | 17.9 min | 16.8 min | 25 min |
| model, block runs (the model's own run not counted) | 7.7 min | 7.3 min | 6.7 min | 12 min |
| tdc | 7.4 min | 7.5 min | 7.1 min | |
| div, with the DCO law | 5.8 min | 6.5 min | 5.6 min | |

Against the run before (d0d2a52), the time came from the following. The project's tests run beside the sign-off
instead of before it (about 2 minutes off the critical path), and the logic bench and the testbench suite run
their cases side by side. The model bench runs every block run that reads nothing of another beside the law, ring
and retiming chain, and the model its bandwidth runs side by side; a short probe of the DCO law's fastest code set
now sizes the law's holds for a ring that runs far from its estimate, so the ring fault's law no longer runs
twice. The two faults took 5.2 minutes against 9.8. The loop
bench fits its comparison without the ring's kicks and noise runs, which the step response does not use (the ring
run takes 40 instead of 155 s), and every TDC flip run starts its edges 30 ps into the run instead of 100 ps, which
moved the flips by at most 0.001 ps. The dco bench did not change, and stays over its plan budget of 15 minutes in
a full run; it printed 11.7 min at tt when it ran alone in an earlier landing, so about half of these figures is
the sharing of the cores. Three other cuts were tried and dropped, each with a design-failure note: the middle
overflows at 50 steps a cycle, the coarse bank in four runs, and the settling deck at a 4 ps step.

The loop deck holds 759 transistors (lasma_top with 735, and four kit buffers of six on the logic's divider and
lock outputs). The TDC takes 160, because a tap needs two inverters to keep its flops from flipping in pairs, and
the DCO 380, of which 108 are the 18 kit bit buffers.

## Running

Everything runs from the top of the work tree. On a fresh machine of this kind, these two commands do all the
set-up themselves (the tools, the model and the logic bench are built from source on first use):

| What | Command |
|---|---|
| main job: the closed loop on transistors at the typical corner, with the model's comparison | `make loop CORNER=tt` |
| the project's tests | `make test` |

Other targets:

| Target | Runs |
|---|---|
| `make dco CORNER=ss TEMP=125` | the DCO bench: band ends, every coarse overflow, every middle overflow near 3.5 GHz, fine sweep |
| `make dco-levels CORNER=ss` | the levels of a middle and a fine node and the ring's frequency over 150 ns after the start and 150 ns after a middle step from 31 to 32 (doc/dco-bank-levels.md) |
| `make model CORNER=tt` | the model bench (block runs, fit, lock time, bandwidth, peaking, jitter), then the loop bench, which prints the transistor and model step responses cycle by cycle |
| `make logic` | the logic bench: the Verilated logic around the model on the committed corner fits, and the Icarus cases |
| `make settle CORNER=tt` | the settling run from preset codes with a phase error |
| `make tdc CORNER=tt` | TDC taps and the decoded sign over a whole reference period |
| `make tools` | the measurement program, the sizing tool, the co-simulation models, the model and the logic bench |
| `make banks` | regenerates the bank capacitor values from the sizing tool's configuration |
| `make wires` | reruns the sign-off benches at tt, ss and ff with every estimated wire load doubled, and writes doc/wires.md against the last `signoff run` in this tree |

The plots are remade with `python3 doc/plots/make_plots.py DCO_TABLE LOOP_RUN_FOLDER doc tt`, which needs
matplotlib from PyPI (CI does not run it). `python3 doc/plots/wires_plot.py build/signoff/wires/margins.txt
doc/wires_margins.png` draws the margins that make wires leaves.

CORNER is tt, ss or ff, as the sign-off defines them. TEMP overrides the corner's temperature. A bad corner name,
a missing tool, or a simulation that did not reach its end stops with an error and a non-zero exit. The model and
the logic bench are built with Verilator 5, which must be on PATH.

## Sign-off

The project needs the `signoff` command, which is installed on the machine, and its configuration
`signoff/lasma.toml`. `signoff run signoff/lasma.toml` runs every bench at every corner, judges each figure
against the specification's limits, and plants each fault of `tests/faults` in a copy to check that a row catches
it. Only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet,
are listed with their reasons in `signoff/pending`, which CI prints.

## Layout of the work tree

| Folder | Holds |
|---|---|
| spice/ | the six blocks, one subcircuit a file, lasma_top.sp, and the generated bank values |
| benches/ | the ngspice decks and bench scripts, the co-simulation wrappers and the behavioural models |
| rtl/, tb/ | the logic (user guide in rtl/README.md), its Icarus testbench and the logic bench around the model |
| model/ | the event-driven loop model around the Verilated logic (user guide in model/README.md) |
| tools/ | mack (bank sizing) and lasma_meas (the benches' measurements) |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | the project's test suites, cases (the model's corner fits among them), fixtures and planted faults |
| doc/ | the datasheet, the design review, the changes to the plan, design-failure notes and plots |
