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

Every figure below names the bench that printed it in the last CI runs of this landing (cf2eb46, a5fd20c and 3479615, which printed the same figures, `signoff run
signoff/lasma.toml` on a clean clone with an empty HOME, with the project's tests beside it), and says whether it
comes from the schematic (hand-written SPICE on the kit's models, with estimated wire loads and no extraction) or
from the model (the C++ loop model around the Verilated logic, fitted by the model bench to that corner's
schematic block runs). The limits are the specification's.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| DCO lowest frequency, all banks at most capacitance | at most 2.3 GHz | 1.369 GHz | 0.915 GHz | 2.099 GHz | dco, schematic |
| DCO highest frequency, all banks at least capacitance | at least 3.7 GHz | 5.560 GHz | 4.076 GHz | 7.486 GHz | dco, schematic |
| smallest overlap at a coarse overflow | at least 0 | 24.6 MHz | 17.1 MHz | 36.6 MHz | dco, schematic |
| smallest overlap at a middle overflow near 3.5 GHz | at least 0 | 5.9 MHz | 9.2 MHz | 3.1 MHz | dco, schematic |
| average fine step near 3.5 GHz (span over 63 steps) | at most 500 kHz | 213 kHz | 287 kHz | 130 kHz | dco, schematic |
| largest \|0 to 90 degree spacing - T/4\| at the 20 fF loads, 3.5 GHz, 30 mismatch seeds (20 mV), no trim | at most 4 ps at ss | | 3.41 ps | | phase, schematic |
| closed loop on transistors holds lock, 3.0 GHz | 1 | 1 | 1 | 1 | loop, schematic |
| reference spur at 3.0 GHz | at most -33 dBc | -71.8 dBc | -80.2 dBc | -74.9 dBc | loop, schematic |
| power from both supplies, in lock at 3.0 GHz | at most 12 mW at tt | 2.50 mW | 1.71 mW | 3.76 mW | loop, schematic |
| model against transistors on the phase step, largest difference | at most 20% of the step | 1.7% | 16.7% | 15.7% | loop, model and schematic |
| settling run reaches and holds lock | 1 | 1 | 1 | 1 | settle, schematic and behavioural DCO |
| lock from reset, worst of N = 10 to 14 and 16 starting phases | at most 4 us | 2.91 us | 2.91 us | 3.16 us | model |
| bandwidth, N = 10 to 14 | 3 to 8 MHz | 3.79 to 4.36 MHz | 3.95 to 4.70 MHz | 3.66 to 4.15 MHz | model |
| peaking, largest of N = 10 to 14 | at most 1.5 dB | 1.13 dB | 1.21 dB | 1.13 dB | model |
| random jitter, 10 kHz to 100 MHz, worst of N = 10, 12, 14 (estimate from ISF and .noise) | at most 5 ps, stretch 3.5 ps | 2.23 ps | 2.86 ps | 1.89 ps | model (ss is the row) |
| logic bench failed checks, and unknown outputs after reset | 0, 0 | **1 of 248 model checks, missed**, 0 | | | logic, model and Icarus |
| TDC words decoded with the wrong sign over a reference period | 0 | 0 of 72 | 0 of 71 | 0 of 73 | tdc, schematic |
| divider counts right, N = 10 to 14, at 3.0 GHz and at the search's fastest clock | 1 | 1 (3.93 GHz) | 1 (3.56 GHz) | 1 (4.50 GHz) | div, schematic |
| reference receiver duty cycle | 45 to 55% | 50.04% | 50.11% | 49.96% | refrx, schematic |
| retiming flop setup and hold margins at 3.5 GHz | at least 0 | 145, 114 ps | 120, 114 ps | 154, 112 ps | retime, schematic |

The ring's main and cross-coupling inverters are each built of eight units at the same total fins as the four of
the landing before, and the bridged middle and fine nodes are held by off one-fin kit transistors in place of
ideal resistors. The band, the fine step, the loop's power and the spur at tt and ss moved by less than their
scatter between runs. The jitter at tt and ff is printed by the same bench and judged only at ss, where the
specification sets it. It breaks down at ss (model, each source alone, largest over N) into 2.53 ps from the
ring's white FM, 1.76 ps from its flicker FM, and 0.89, 0.89 and 0.87 ps from the receiver, the TDC line and the
retiming flop, each with the logic's own fine dither. The ring's noise now counts every device on the node as the
netlist builds it: at ss the main units give 41% of its white and 92% of its flicker phase noise, the
cross-coupling 57% and 8%, and the banks' switches 2.0% of the white, with the leakers at 2e-5%. The TDC's mean
tap is a design target of 6 to 12 ps, not a limit: 8.29 ps at tt, 11.18 ps at ss and 6.43 ps at ff (tdc,
schematic), with the lock point at flop 4's flip, 36.2, 48.7 and 28.0 ps after the start. In the settling run the
logic raised lock 284 ns after the reference started at ss. At tt and ff the row's criterion (the logic in TRACK,
frequency within 0.1% and every sample in range over the last 20 cycles) is met, but the lock flag had not risen
when the run ended (pending key settle-lock-flag).

The model's agreement with the transistor loop at ss read 16.7% in this run, against 1.4% in the run before. The
DCO law's codes for 3.0 GHz at ss moved from 6 26 39 to 6 27 35 with the law's new split; the loop bench measured
them at 3.0045 GHz at its step, so the lock point sat at fine 55 to 56, about twenty codes from the codes about
which the fine gain that the model uses was measured (27 to 43). Over the ten cycles the transistor loop took the
error from 16.7 to 12.9 ps and the model to 10.1 ps. A fine gain at the lock point below the one measured about
the law's code would explain it, but no run has shown that yet; the row is met and stays with design review R4-3
(pending key model-flips-drivers).

The phase bench draws a threshold offset of 20 mV sigma on every transistor instance, kit cells included, for 30
fixed seeds, with the ring, the phase buffers, the divider and the retiming flop as lasma_top connects them, at
the codes that the corner's DCO law puts nearest 3.5 GHz (2 35 32, 3.481 GHz with no offset) and no trim. The
zero-offset sample's error is 0.07 ps, the spacing's spread over the seeds 1.68 ps (ring nodes 1.39 ps, buffers
0.62 ps), and the worst seed reads 3.41 ps. With four units an inverter the same bench read 5.21 ps and a spread
of 2.04 ps. The three attempts are in the design-failure note on the ring's units.

The logic bench misses one check on the fits that the model bench wrote for this ring. In its fast_crossing case
at ff, N = 12, with 12 MHz added in MIDDLE, one starting phase of 8 held coarse 37 and middle 38 with the phase
outside the TDC's range until MIDDLE's 320-cycle limit, so calibration started again from the search. That is
the failed first kick of design review R4-4, whose retry without a new search is not built yet, so the row and
the logic fault that it can no longer show caught are on the pending list. The logic fault fails 12 checks of
the drift case in a run of that case alone on a patched copy. The ring fault, rebased on the eight-unit ring, was
caught at ss (lock_time printed the 40 us bound: the search on that ring's fitted law visited up to 3.21 GHz, and
every run at N = 13 and 14 ended in cal_fail).

The plots `doc/dco_tuning_tt.png` and `doc/loop_lock_tt.png` show the DCO's bands and the transistor loop's
response to its phase step at tt (schematic), from an earlier landing's runs of the four-unit ring;
`doc/plots/make_plots.py` generated both. A plot of lock from reset and one of phase noise by source are not made
yet.

### CPU time a corner

CPU minutes of the ngspice runs of each bench, summed from the user and system time of every run in its run folder,
in the three CI runs of this landing, with the benches sharing the eight cores (cf2eb46, a5fd20c, then 3479615; the
model bench's own lasma_model run is not counted). The three commits run the same decks, and every figure above was
the same in all three runs. The run of cf2eb46 took 42.5 minutes (2549 s): build 39 s, sign-off's bench runs 36.9
minutes with the project's tests beside them (442 passed, 0 failed), its two planted faults 4.9 minutes. The run of
a5fd20c took 53.3 minutes (3200 s): bench runs 45.3 minutes, faults 7.1 minutes, tests 442 passed. The run of
3479615, the last, took 37.4 minutes (2241 s): build 38 s, bench runs 32.4 minutes, faults 4.4 minutes, tests 442
passed, 0 failed. All three ended SIGNOFF OPEN, with every failing item on the pending list, the ring fault caught
and the logic fault listed. The run before them (0d573e2) took 45.2 minutes. CI is under 45 minutes in the last
run; the run of a5fd20c shows that its margin depends on how fast the machine runs that day. A fourth run, of
35ee6e3 (the same decks), took 39.8 minutes (2386 s: bench runs 34.3, faults 4.8, tests 442 passed, 0 failed) with
247 CPU minutes over the benches and every figure equal; its CPU a corner was dco 22.4/21.6/22.5, phase 14.3, loop
20.1/19.4/20.4, settle 13.6/14.0/14.5, model 7.3/7.6/7.1, tdc 6.7/6.6/6.4 and div 6.6/7.1/6.4 minutes at tt/ss/ff.

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| dco | 23.2, 29.2, 21.1 min | 22.6, 28.7, 21.2 min | 23.6, 29.0, 20.9 min | 15 min |
| phase (ss only, 31 samples and the DCO law) |  | 14.7, 18.6, 12.3 min |  | 25 min in all |
| loop, with its noiseless model block runs, law check, ten-cycle deck and model comparison | 21.6, 26.2, 18.9 min | 21.6, 25.9, 19.4 min | 22.3, 26.7, 21.0 min | 25 min |
| settle, with its block runs | 14.6, 19.7, 13.5 min | 16.8, 19.7, 14.3 min | 16.8, 19.2, 13.8 min | 25 min |
| model, block runs (the model's own run not counted) | 8.4, 10.1, 8.1 min | 8.3, 10.3, 8.3 min | 8.2, 8.7, 7.2 min | 12 min |
| tdc | 7.1, 8.0, 6.1 min | 6.7, 8.5, 6.5 min | 6.3, 8.6, 5.9 min |  |
| div, with the DCO law | 6.5, 8.5, 6.2 min | 6.6, 8.9, 6.3 min | 6.1, 8.2, 5.9 min |  |

The same decks took 23% more CPU in all in the second run than in the first and 9% less in the third (262, 323 and
238 CPU minutes over the benches; the dco bench's coarse halves at ss 364 and 442 s against 323 and 404 s in the
run of 0d573e2), with the same rows, time steps and code: the machine gave less work a CPU second in that run, and
the wall time grew with it. The kernel's count of stolen time since boot, read after the run, is 0.3% of the user
time, which does not explain it; the cause was not found. CI's time therefore has little margin on this machine,
and a longer settling run (design review R4-5) will need cuts in CPU to stay under 45 minutes. What the landing
changed is wall time: the DCO law's ten code sets now run in three parts side by side, the TDC bench's sweep in
three parts of whole reference periods, and the divider's count at 3.0 GHz beside the law and the count at the
fastest clock. In `signoff sim` runs at ss on an idle machine the law took 54 s of wall time, the tdc bench 249 s
and the div bench 143 s; in the CI run of 0d573e2, with the cores shared, the law's single run took 103 to 132 s,
the tdc bench 446 s and the div bench 394 s, so these figures bound the gain and do not measure it. Splitting the
law also mended a row that it had read before the ring settled (design-failure note on the law's row after the
coarse jump).

The dco bench runs its two coarse halves side by side and then its middle rows as four transients side by side, at
most four ngspice runs at once, and its cpu_s sums each run's user and system time, since ngspice's analysis time
is elapsed time. In signoff sim runs at tt on the four-unit ring it took 9.1 and 9.9 minutes of wall time against
16.2 and 21.5 minutes before. The phase bench runs four of its 31 samples at a time, and takes its codes from a DCO
law that it fits itself. A middle part of the dco bench found no operating point at ff in the CI run before this
one (3b0a8bb, 47.6 minutes with other runs on the machine), and such a deck now runs again from its initial
conditions. Three cuts tried in earlier landings were dropped, each with a design-failure note: the middle
overflows at 50 steps a cycle, the coarse bank in four runs, and the settling deck at a 4 ps step. KLU in the decks
that use ngspice's default solver was timed on shortened copies of the ss decks of the CI run of a5fd20c, each
beside its default-solver twin (40 ns of the settling deck, 5 ns of a TDC sweep part, 20 ns of the divider's count
at 3.0 GHz): 57.0 against 59.8, 15.5 against 14.2 and 17.9 against 18.5 s of user CPU, so it was not taken; the
time goes into the kit's device models, not the matrix.

The loop deck holds 903 transistors (lasma_top with 879, and four kit buffers of six on the logic's divider and
lock outputs). The TDC takes 160, because a tap needs two inverters to keep its flops from flipping in pairs, and
the DCO 524, of which 256 are its main and cross-coupling units, 144 the banks' switches, 16 the leakers and 108
the 18 kit bit buffers.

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
While a bench runs, its target prints each stage line that the bench's scripts log (such as `[dco] coarse code
nearest 3.5 GHz: 12`), with the minutes and seconds since the start, since signoff prints the figures only at the
end.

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
