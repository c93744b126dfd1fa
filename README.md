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

Every figure below names the bench that printed it in the CI run of acc2a0a (`signoff run signoff/lasma.toml` on a
clean clone with an empty HOME, with the project's tests beside it), and says whether it comes from the schematic
(hand-written SPICE on the kit's models, with estimated wire loads and no extraction) or from the model (the C++
loop model around the Verilated logic, fitted by the model bench to that corner's schematic block runs). The limits
are the specification's. The loop and settle benches of that run drive the logic with its fine-code dither on, as
CONTROL leaves reset; every figure of the other benches is that of the CI runs of e93f421, 75d8957 and dcfc76d, line
for line.

| Figure | Limit | tt | ss | ff | Bench, source | Holds at 2x wires |
|---|---|---|---|---|---|---|
| DCO lowest frequency, all banks at most capacitance | at most 2.3 GHz | 1.366 GHz | 0.913 GHz | 2.098 GHz | dco, schematic | yes |
| DCO highest frequency, all banks at least capacitance | at least 3.7 GHz | 5.632 GHz | 4.130 GHz | 7.596 GHz | dco, schematic | yes |
| smallest overlap at a coarse overflow | at least 0 | 25.3 MHz | 17.4 MHz | 36.6 MHz | dco, schematic | yes |
| smallest overlap at a middle overflow near 3.5 GHz | at least 0 | 6.2 MHz | 10.0 MHz | 2.6 MHz | dco, schematic | yes (2.77 MHz at ff) |
| average fine step near 3.5 GHz (span over 63 steps) | at most 500 kHz | 196 kHz | 279 kHz | 126 kHz | dco, schematic | yes |
| largest \|0 to 90 degree spacing - T/4\| at the 20 fF loads, 3.5 GHz, 30 mismatch seeds (56.6 mV / sqrt(nfin) a finger, at least 20 mV), no trim | at most 4 ps at ss | | 2.02 ps | | phase, schematic | yes (2.00 ps) |
| closed loop on transistors holds lock, 3.0 GHz | 1 | 1 | 1 | 1 | loop, schematic | yes |
| closed loop on transistors with the dither on, until lock: TRACK cycle of the rise from the match (first error +3), and from 6 fine codes below it, each held 32 cycles | lock within TRACK's 512 cycles | not run | 37, 137 | 37, 129 | track (`make track` at acc2a0a, outside CI), schematic | not run |
| reference spur at 3.0 GHz | at most -33 dBc | -76.4 dBc | -69.4 dBc | -75.9 dBc | loop, schematic | yes |
| power from both supplies, in lock at 3.0 GHz | at most 12 mW at tt | 4.88 mW | 3.32 mW | 7.36 mW | loop, schematic | yes |
| model against transistors on the phase step, largest difference | at most 20% of the step | 4.24% | 1.21% | 1.32% | loop, model and schematic | yes (10.3% at ff) |
| settling run reaches and holds lock | 1 | 1 | 1 | 1 | settle, schematic and behavioural DCO | no at ff: locked 0 (pending wires-settle-ff) |
| lock from reset, worst of seeds 1 to 64, N = 10 to 14 and 16 starting phases | at most 4 us | 2.60 us | 2.80 us | 3.02 us | model | yes at ff65bed (3.59 us at tt), not rerun since |
| bandwidth, N = 10 to 14 | 3 to 8 MHz | 3.59 to 4.54 MHz | 3.90 to 4.50 MHz | 3.57 to 4.13 MHz | model | yes at ff65bed |
| peaking, largest of N = 10 to 14 | at most 1.5 dB | 1.36 dB | 1.19 dB | 1.25 dB | model | yes at ff65bed |
| random jitter, 10 kHz to 100 MHz, worst of N = 10, 12, 14 (estimate from ISF and .noise) | at most 5 ps, stretch 3.5 ps | 1.70 ps | 2.13 ps | 1.40 ps | model (ss is the row) | yes at ff65bed (2.09 ps) |
| logic bench failed checks, and unknown outputs after reset | 0, 0 | 0, 0 | | | logic, model and Icarus | not rerun: the logic has no wire loads |
| TDC words decoded with the wrong sign over a reference period | 0 | 0 of 72 | 0 of 71 | 0 of 73 | tdc, schematic | yes |
| divider counts right, N = 10 to 14, at 3.0 GHz and at the search's fastest clock | 1 | 1 (3.96 GHz) | 1 (3.59 GHz) | 1 (4.53 GHz) | div, schematic | yes |
| reference receiver duty cycle | 45 to 55% | 50.04% | 50.11% | 49.96% | refrx, schematic | yes |
| retiming flop setup and hold margins at 3.5 GHz | at least 0 | 145, 114 ps | 120, 114 ps | 154, 112 ps | retime, schematic | yes |
| logic routed in the stock OpenROAD flow: violations after detailed routing | 0 | 0 | | | flow, the flow's own corners | not run: the flow has no wire-load scale |
| worst setup slack with a 5% derate, routed, at the flow's slow and fast corners | at least 0 | | 0.144 ns (slow) | 0.479 ns (fast) | flow, the flow's own corners | not run |
| worst hold slack with a 5% derate, routed, at the flow's slow and fast corners | at least 0 | | 0.064 ns (slow) | 0.019 ns (fast) | flow, the flow's own corners | not run |

The last column comes from `make wires` of ff65bed (doc/wires.md, with each row's margin at 1x and 2x and the plot doc/wires_margins.png), schematic and model as in the column before it. Every row also held at the four crossings of `make crossings` of ff65bed (doc/crossings.md): ss at -40 C, ff at 125 C with 0.665 V on both supplies, ss with the capacitors 15% small and ff with them 15% large, on the dco, phase, tdc, refrx, div and retime benches. Doubling the wire loads lengthens the TDC's tap by about a third, which NORM's limit now allows for (design-failure note on NORM's limit), and leaves the settling run at ff unlocked at its end (design-failure note on the settling run at 2x wires). Neither
was run again after 92be46e, which gave MIDDLE and NORM more cycles (logic's user guide, MIDDLE and NORM): the last
column's rows of the loop, settle and model benches are those of the logic before that change, with the dither off
in the loop and settle runs, and the crossings do not run the logic.

The flow rows come from the flow bench in the same run: the kit's stock OpenROAD flow on lasma_logic, timed on its
routed parasitics at the flow's own slow and fast Liberty corners (rtl/README.md, Timing in the stock flow). Its
estimate of the logic's power at 250 MHz on both clocks, at the typical corner with OpenSTA's default activity, is
3.22 mW, beside the 4.88 mW that the loop bench measures on the transistors, where the logic runs in co-simulation
and draws nothing; the two together keep 3.90 mW of the 12 mW at tt. The logic routes as 13767 cells at 30%
utilisation; `doc/logic_layout.png` shows its layout.

The run ended SIGNOFF OPEN: 29 of the 36 rows met, and the seven rows of the fractional-N mode not built yet (the
specification's later work, listed in `signoff/pending`). All four planted faults were caught: the ring fault by
lock_time (40 us at ss, where 2048 runs ended in cal_fail, and 5.33 us at tt), the divider fault by div_count (0 at
every corner), the logic fault by the logic bench (12 failed checks) and the wire fault by the wire-load check (no
wire load on qu2). `signoff/pending` lists what is open.

The release check, `signoff run signoff/lasma.toml --release`, was run once after the CI run of 75d8957, in that
run's clean clone (36.8 minutes). It ended SIGNOFF FAIL (exit 1): the lock check and all four faults passed, and
spec met 29 of its 36 rows with every figure as in the CI run, line for line; the seven rows of the fractional-N mode
failed, since a release allows nothing open and their DTC, bench and model runs are not built yet. Only SIGNOFF PASS
is signed off, so LASMA is not signed off for release.

Two earlier runs of the loop bench at ff, on the ring of unit instances and flips searched to 1/16 ps or finer,
bound the agreement's floor: 6.54% with every wire load doubled (`signoff sim` of 07ab60b with `--at wscale=2`),
and 1.84% with the loop deck at a 1 ps step (`LASMA_LOOP_STEP=1e-12`, `signoff sim` at c481c83). The loop deck's
own 2 ps step moves its TDC's flips by tenths of a picosecond, so the loop bench now searches its flips to 1/4 ps.

### Ring and phase buffers

Mismatch follows area, so the phase bench draws each transistor's threshold offset with a sigma of 56.6 mV over
the root of its fins, never less than 20 mV. An 8-fin device draws the specification's 20 mV and a 1-fin device
56.6 mV. Cutting a device into units at the same fins leaves the sigma of its fin-weighted mean offset where it was,
so the ring and the buffers are sized by their area.

| Device | Fingers | Fins a finger (n, p) | Fins in all (n, p) | Offset sigma a finger |
|---|---|---|---|---|
| main ring inverter, eight in the ring | 10 | 8, 8 | 80, 80 | 20 mV |
| cross-coupling inverter, eight in the ring | 16 | 8, 8 | 128, 128 | 20 mV |
| phase buffer stage, twelve in lasma_top | 4 | 6, 8 | 24, 32 | 23.1, 20 mV |
| coarse bank switch, bits 0 to 5 | 1 | 8 to 256 | | 20 mV |
| middle and fine bank switch, bits 0 to 5 | 1 | 2 to 32 | | 40.0 to 20 mV |
| bank node leaker | 1 | 1 | | 56.6 mV |

Each ring inverter and buffer stage is one device of fingers (`nfin=8 nf=10`, for example), as a layout draws it.
The kit's BSIM-CMG model scales current, charge and noise with nf as it would for as many separate instances, so
the figures are those of the unit instances before, and the DCO holds 300 transistors (32 in its ring, 144 bank
switches, 16 leakers and 108 in 18 kit bit buffers) and the loop deck 607. The phase bench's mismatch copy writes
every finger as a transistor of its own with its own offset, so it draws on the same 875 transistors as before.
The comparison with the unit instances, bench by bench, is in the note on the ring as fingers (doc/ring-fingers.md).
The 8-fin finger is where the rule reaches its 20 mV floor. The banks were sized with the ring (coarse unit
4.36 fF, bridges 104 and 48 fF). The attempts that led to these fins are in the design-failure note on the ring's
units.

In the CI runs of c9ddba7 and 4d94ae0 the phase bench read 2.02 ps worst at ss (seed 16), with a zero-offset error of 0.08 ps at
3.4905 GHz and a spread of 1.14 ps (ring nodes 0.81 ps, buffers 0.65 ps), against 2.88 ps (seed 23) and a spread of
1.18 ps on the unit instances in the CI run of 07ab60b. The expanded fingers are named and ordered otherwise, so each
seed draws its offsets onto other transistors, and the spread moved by 3%, inside its 13% standard error. The
area doubled the ring's power at the landing before (4.88 mW at tt against 2.50 mW) and lowered the jitter at ss
from 2.86 to 2.11 ps, and the fingers keep both (4.88 mW, 2.10 ps).

### Loop, lock and jitter

The loop bench keeps the law's codes for 3.0 GHz only when its check at the loop's step puts the lock point at
fine 18 to 45, inside TRACK's central half, and otherwise steps the middle code one towards it and checks again.
In this run the law's codes 17 42 32 at tt put the lock point at fine 76, so the bench stepped the middle code
twice, and the loop ran at 17 44 41. At ss it stepped once, from 6 32 39 to 6 33 41, and the loop ran at 6 33 40,
and at ff the law's 37 34 38 were kept and the loop ran at 37 34 29. The step run changed no coarse or middle code
at any corner. Before the centring, the lock point at ss sat at fine 56 and the first update carried to the next
middle code with the reset ratio, and the agreement read 16.7% (design-failure note on the step carry). With the
model's flips taken from the ramp-driven TDC bench the agreement read 5.7, 8.3 and 12.5% at tt, ss and ff.
Measured with the receiver and the retiming flop driving the TDC (the TDC flip record), to 1/4 ps in the loop bench,
the flips put the lock offset at 35.90, 47.41 and 28.04 ps, and the agreement reads 4.24, 1.21 and 1.32% with the
dither on in both the transistor loop and the model (3.94, 0.88 and 5.89% with it off, in the CI run of e93f421). The
rest comes mostly from the loop deck's own 2 ps step: at tt the transistor loop's word changed at a phase 0.6 ps past
the flip that the flip bench measures at 0.5 ps, a cycle before the model's (note on the ring as fingers), and at ff
the same deck at 1 ps read 1.84% on the unit instances, with the dither off. A loop bench on a law fitted about 3.0 GHz alone was tried
for its CPU and dropped (design-failure note on that law).

Lock from reset is judged over seeds 1 to 64, each with every N and starting phase (5120 runs a corner). The
seeds' worst runs lie between 2.34 and 2.60 us at tt (median 2.42 us), 2.15 and 2.80 us at ss (2.29 us) and 2.59 and
3.02 us at ff (2.75 us), so every corner keeps more than 20% of the 4 us, ff 24%. The worst runs spent 207, 192 and
299 cycles in COARSE, 247, 306 and 188 in MIDDLE and 147, 151 and 186 in NORM, each in one attempt, and the longest
MIDDLE of any run was 247, 306 and 218 cycles, the longest NORM 192, 184 and 208. A MIDDLE of 306 cycles is longer
than one try's 256, so the worst run at ss retried MIDDLE within its attempt. These figures come from the logic of
92be46e, whose MIDDLE reads the word a cycle later and whose NORM works over four registered cycles; in the CI run
of 4d94ae0, before that change, the worst runs read 2.70, 2.39 and 2.85 us and the longest MIDDLE 200, 212 and 209
cycles. The coarse search decides each bit but the last as soon as its count shows the sign, and counts the last bit
over its whole window (logic's user guide, COARSE), which took COARSE from a fixed 409 cycles to at most 266, 220
and 301. Seeds 1001 to 1256, run once outside CI on the fits of the CI run of 656a484 with the logic before 92be46e
(`build/bin/lasma_model lock --fit build/signoff/lasma/spec/model/CORNER/lasma_fit.txt --lock-seeds 1001-1256`,
20480 runs a corner), read 2.81, 2.83 and 3.12 us at tt, ss and ff, with no seed over 3.2 us and no run missed; the
worst at ss came after a MIDDLE retry within its first attempt. The logic bench's wide population (78720 runs)
locked within 841 cycles (3.36 us), 15 runs after a retry, on that logic too. Neither was run on the logic of
92be46e.

The peaking at tt read 1.26 dB in the CI run of 656a484, 1.34 dB in the CI run of 4d94ae0 and 1.36 dB (N = 13) in
this run. Fits whose ring noise figures differ by a part in 10^11 (the node-noise deck's operating points now start
at gmin stepping), or a logic that decides a cycle later, send the seeded loop down another path through its
quantized decisions, so one seed's peaking scatters by about 0.1 dB, and the row's margin at tt, 0.14 dB, is about
that scatter.

The jitter at ss breaks down (model, each source alone, largest over N) into 1.95 ps from the ring's white FM,
1.57 ps from its flicker FM, and 0.71, 0.72 and 0.71 ps from the receiver, the TDC line and the retiming flop,
each with the logic's own fine dither. The TDC's mean tap is a design target of 6 to 12 ps, not a limit: 8.29 ps
at tt, 11.18 ps at ss and 6.43 ps at ff (tdc, schematic). In the settling run of 100 reference cycles, with the dither on, the logic raised
lock at cycles 68, 69 and 66 (272, 276 and 264 ns after the reference started) at tt, ss and ff, and held it, in
TRACK, through the judged last 20 cycles (schematic, behavioural DCO).

The track bench (`make track`, outside CI, doc/track.md) runs the transistor loop with the dither on for as long as
lock takes. At ss and ff, from the match with a first error of +3, the lock flag rose at TRACK cycle 37, and from 6
fine codes below the match at cycles 137 and 129. From below the match the phase first sat at error -3 for about 27
cycles, and then between errors -1 and -3 while the integrator climbed towards the match, since an error of -1
moves it by KI_SMALL, half of KI. Every run held lock through the 32 cycles after the rise, with reference spurs of -89.8 and -84.9 dBc from the match and -85.7 and -97.6 dBc from below it, at ss and ff, over the
last 24 of them. The runs at tt were not made to their end (design-failure note on the track bench's stop).

The ring's noise comes from the whole DCO as the netlist draws it, with its eight nodes held at their levels at 64
points of the cycle, and ngspice's noise of every device summed by instance (note on the ring noise from the DCO's
own netlist). Against the deck that rebuilt p0's stage, the DCO's white phase noise rose by 0.0003 to 0.0006 dB and
its flicker power stayed within 1e-5 at every corner (CI runs of 1ff1b1b and 656a484). The jitter rose from 2.10
to 2.13 ps at ss with the coarse search's change, not with the noise.

The logic bench passed every check on the committed fits, which the model bench wrote in the CI run of c9ddba7;
this run's fits differ from them only in the ring's two noise figures. The logic fault failed 12 checks of its drift
case, so it is caught. The ring fault was caught at ss: on its slower ring the search visited up to 3.26 GHz, every
run at N = 13 and 14 ended in cal_fail (2048 runs), and lock_time printed the 40 us bound; at tt it read 5.33 us,
also over the limit, and at ff 3.20 us. The divider fault's div bench read div_count 0 at tt, ss and ff.

The plots, drawn by `make datasheet` (doc/plots/make_plots.py) from the run that doc/datasheet.md names, are the
DCO's tuning curves at every corner (`doc/dco_tuning.png`, schematic), the transistor loop's response to its phase
step (`doc/loop_step_tt.png`, schematic), lock from reset in the model with its states and codes
(`doc/lock_trace_tt.png`) and phase noise by source (`doc/phase_noise_ss.png`, model). `make wires` drew the
margins at 1x and 2x wire loads (`doc/wires_margins.png`) and `make logic-layout` the routed logic
(`doc/logic_layout.png`).

### CPU time

The CI run of acc2a0a took 100.7 minutes and 24402 s of user and system CPU (`/usr/bin/time`), since it ran under
nice beside the track bench at ss and ff (four ngspice runs for its first hour, two after); every bench took
1.6 to 2.2 times its CPU of the CI run of e93f421, and the model bench at ss ended 44.6 minutes into its 50-minute
time-out. A second CI run, of 872fb7f with the machine to itself, gave the same CPU a corner for every bench that had
ended when this was written, so the host, not the load, made the difference, and the time-outs are now at least 3.5
times those figures (doc/cpu.md).

The CI run of e93f421 took 37.6 minutes on eight cores and 13163 s of user and system CPU (`/usr/bin/time`), and
the CI run of 75d8957 41.8 minutes and 14335 s on a slower host; both gave every figure of the CI run of dcfc76d
again, line for line, with the same four faults caught. The CI run of
dcfc76d took 50.9 minutes and 13498 s, over the 45 minutes, since its flow ran on two threads and the faults'
reruns wait for every bench; the flow bench now takes every core, with the same figures on one, two and eight
threads (design-failure note on CI with the flow on one thread). The flow adds about 2500 to 3200 s and the divider
fault about 500 s to the 10496 s of the CI run of d4cf21a (32.3 minutes). doc/cpu.md gives each bench's CPU a
corner, and the runs before.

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
| `make wires` | reruns the sign-off benches at tt, ss and ff with every estimated wire load doubled (`--at wscale=2`), and writes doc/wires.md and doc/wires_margins.png against the last `signoff run` in this tree |
| `make crossings` | runs the dco, phase, tdc, refrx, div and retime benches at the four crossings of the corners' ranges, and writes doc/crossings.md against the last `signoff run` in this tree |
| `make wire-check` | checks that every inner net of every block netlist carries one estimated wire load of at least 0.15 fF times wscale |
| `make flow` | the stock OpenROAD flow on the logic in build/flow, then its slacks at the slow and fast corners and its power (rtl/README.md, Timing in the stock flow) |
| `make logic-layout` | draws doc/logic_layout.png from the last `make flow` with the klayout module of $PYTHON_EXE |
| `make track CORNER=ss` | the closed loop on transistors with the dither on, from the match with a first error of +3 and from 6 fine codes below it, each until lock and 32 held cycles or TRACK's 512-cycle limit (doc/track.md), outside CI |
| `make fine-span CORNER=ss` | the fine span against the middle steps on either side at every middle code (doc/fine-span.md), outside CI |
| `make datasheet` | writes doc/datasheet.md and its plots from a sign-off run's folder (DATASHEET_RUN, by default build/signoff/lasma, named in the document by DATASHEET_RUN_NAME), and fails on any missing input; DATASHEET_TRACE_CORNER, DATASHEET_SPECTRUM_CORNER, DATASHEET_N and DATASHEET_SEED pick the lock trace and the phase-noise plot (tools/datasheet/README.md) |

The plots need matplotlib from PyPI, which `make plot-env` installs into build/venv (python3-venv must be
installed), and CI does not draw them. `make wires` draws its own plot, and `make datasheet` the others through
doc/plots/make_plots.py. `make wires` and
`make crossings` each take about half an hour on eight cores and are not part of CI. Both need a sign-off run in
build/signoff/lasma first; WIRES_SINGLE_NAME and CROSSINGS_BASE_NAME name that run in their documents, and
`WIRES_REPORT_ONLY=1 make wires` writes doc/wires.md and its plot again from the last run's folders.

CORNER is tt, ss or ff, as the sign-off defines them. TEMP overrides the corner's temperature. A target runs its
bench's ngspice parts side by side on every core, and LASMA_JOBS=1 runs them one after another, as `signoff run`
does with a bench on every core. A bad corner name,
a missing tool, or a simulation that did not reach its end stops with an error and a non-zero exit. The model and
the logic bench are built with Verilator 5, which must be on PATH.
While a bench runs, its target prints each stage line that the bench's scripts log (such as `[dco] coarse code
nearest 3.5 GHz: 12`), with the minutes and seconds since the start, since signoff prints the figures only at the
end.

## Sign-off

The project needs the `signoff` command, which is installed on the machine, and its configuration
`signoff/lasma.toml`. `signoff run signoff/lasma.toml` runs every bench at every corner, judges each figure
against the specification's limits, and plants each fault of `tests/faults` in a copy to check that a row or the
project's own test named with it catches it. Only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet,
are listed with their reasons in `signoff/pending`, which CI prints.

## Layout of the work tree

| Folder | Holds |
|---|---|
| spice/ | the six blocks, one subcircuit a file, lasma_top.sp, and the generated bank values |
| benches/ | the ngspice decks and bench scripts, the co-simulation wrappers and the behavioural models |
| rtl/, tb/ | the logic (user guide in rtl/README.md), its Icarus testbench and the logic bench around the model |
| model/ | the event-driven loop model around the Verilated logic (user guide in model/README.md) |
| flow/ | the stock OpenROAD flow's configuration, SDC and scripts for the logic, and the layout picture's script |
| tools/ | mack (bank sizing), lasma_meas (the benches' measurements), the wire-load check, and the reports of make wires and make crossings |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | the project's test suites, cases (the model's corner fits among them), fixtures and planted faults |
| doc/ | the datasheet, the design review, the changes to the plan, the CPU table, design-failure notes and plots |
