# LASMA loop model

The model is an event-driven simulator of the loop's edges around the logic itself. The reference, the receiver, the DCO, the divider, the retiming flop and the TDC are laws fitted to the block benches at one corner, and lasma_logic is the RTL in rtl/, compiled by Verilator 5 and clocked by the model's own clk_ref and clk_fb edges. The logic therefore runs exactly as written, with its latency, its sequencer and its quantisation, and every noise source is a seeded random process in the time domain.

Build it with `make model-tools` (part of `make all`). This Verilates rtl/*.sv into build/model/obj and links build/bin/lasma_model, build/bin/lasma_model_test and the library build/model/liblasma_model.a. Every figure the model prints is a model estimate, and the jitter is an estimate from the ISF and the .noise runs that set the fit's noise levels.

## Block laws

Each law is one function in laws.cpp, named for what it computes. Capacitances are in fF, times in ps.

| Block | Law |
|---|---|
| fine node | C_fine = c_fine + fine · cu_fine |
| middle node | C_mid = c_mid + middle · cu_middle + (Cb2 ∥ C_fine) |
| ring node | C_ring = coarse · cu_coarse + (Cb1 ∥ C_mid) |
| DCO period | T = k · (d + C_ring), with a ∥ b = a·b/(a + b) |
| code path | new codes act code_delay_ps after the clk_ref rising edge that sets them |
| divider | N = 8 + div_s, read at the DCO edge that ends a count |
| feedback | fb_clk rises fb_delay_ps after the DCO edge that ends a count, and falls N/2 edges later |
| receiver | ref_clk rises refrx_delay_ps after ref_in and stays high for ref_high_ps |
| TDC | q_i = level of ref_clk at t_stop − flip_i, for i = 0 to 7 |

C_ring is the same node capacitance that tools/mack computes (node_capacitance), with the ring's own load folded into d. When codes change part way through a DCO cycle, the rest of that cycle runs at the new period, since the switches change the ring's delay where they act.

The TDC law carries the reference's falling edge down the line as well as its rise. A stop edge later than ref_high_ps + flip_i reads 0 at flop i again, so a feedback edge near half a reference period gives a word such as 11100000, which the logic decodes as early. The logic decodes q0 = 1 and q7 = 0 as in range with error 2·ones − 9, q0 = 0 as early (−9) and q0 = q7 = 1 as late (+9). The lock point is flop 4's flip, where the feedback edge is flip_4 after ref_clk.

The law can be changed during a run (Library), either by a drift Δf, so that 1/T becomes 1/T + Δf, or by an offset in codes, which may be fractional and is added to the codes before the law is evaluated.

## Noise

Every source is drawn from its own stream, seeded from the run's seed and the source's name, so switching one source off leaves the others' numbers unchanged. The generator is xoshiro256** with the polar method for normal numbers.

| Source | Process |
|---|---|
| dco_white | independent period jitter each DCO cycle, σ_T² = κ²·T |
| dco_flicker | fractional frequency y(t) added to each period (T·y), 1/f from 1 kHz to 1 GHz |
| refrx | white jitter on every ref_clk edge, refrx_jitter_ps rms |
| tdc | white jitter added to the stop time of every TDC sample, tdc_jitter_ps rms |
| retime | white jitter on every fb_clk edge, retime_jitter_ps rms |

The white level sets κ from the fit's L(1 MHz) at f0 = dco_noise_hz:

    κ² = L(1 MHz) · (1 MHz)² / f0²,   so that   L(Δf) = f² κ² / Δf²   at any frequency f

The flicker part is the sum of 13 first-order processes with poles two a decade from 1 kHz to 1 GHz, each of variance β = κ²·fc·ln 10. Their sum has a two-sided density S_y(f) = κ²·fc/f, so the 1/f³ line meets the white one at fc = dco_flicker_corner_hz. A pole is updated every so many DCO cycles, about an eighth of its time constant, with the exact first-order decay over the time that has passed.

## Fit file

The fit is written by benches/model.sh as "name value" lines, with # comments. Every key below must appear exactly once with a number in its range. A missing, repeated, unknown, garbled or out-of-range key stops the program with exit status 1, as does a sign error: a DCO period that falls as capacitance rises, flip points that do not increase, or a last flip point outside the reference's high time.

| Key | Unit | Range | Meaning |
|---|---|---|---|
| corner_temp_c, vdd_v, vdda_v, cscale | | −60 to 175, 0.3 to 1.5, 0.3 to 1.5, 0.5 to 2 | corner of the fit |
| reference_hz | Hz | 1e6 to 2e9 | reference frequency |
| ref_high_ps | ps | below the reference period | high time of ref_clk at the TDC's start pin |
| refrx_delay_ps | ps | 0 to 1000 | ref_in to ref_clk |
| cu_coarse_ff, cu_middle_ff, cu_fine_ff | fF | above 0 | bank unit capacitors |
| cb1_ff, cb2_ff | fF | above 0 | bridges |
| c_mid_ff, c_fine_ff | fF | 0 or more | fixed loads of the middle and fine nodes |
| dco_k_ps_per_ff | ps/fF | above 0 | slope of the DCO law |
| dco_d_ff | fF | period at codes 0 0 0 above 10 ps | offset of the DCO law |
| dco_fit_points | | 6 or more | code sets the law was fitted to |
| dco_residual_pct | % | 0 to 5 | largest residual of the law |
| tdc_flip0_ps to tdc_flip7_ps | ps | increasing, taps up to 50 ps | stop minus start at which flop i flips to 1 |
| fb_delay_ps | ps | below the reference period | DCO edge that ends a count to fb_clk |
| code_delay_ps | ps | below half the reference period | clk_ref edge to new codes at the ring |
| dco_noise_hz | Hz | 1e8 to 2e10 | ring frequency of the noise figures |
| dco_white_dbc_hz | dBc/Hz | −200 to −40 | L(1 MHz) of the white FM part |
| dco_flicker_corner_hz | Hz | 0 to 1e9 | 1/f³ corner |
| refrx_jitter_ps, tdc_jitter_ps, retime_jitter_ps | ps | 0 to 50 | white rms edge jitter |

`lasma_model check --fit F` reads a fit and prints its band ends, mean tap and lock offset. tests/cases/model/known/fit_tt_synthetic.txt is a synthetic fit at tt made from the dco, tdc and block bench figures and the generated bank values, with estimated noise levels. It serves the tests and stands in until the model bench writes fits from simulation.

## Commands

| Command | Prints |
|---|---|
| `lasma_model check --fit F` | dco_fastest_ghz, dco_slowest_ghz, tdc_tap_ps, tdc_lock_offset_ps |
| `lasma_model lock --fit F --lock-seeds LIST` | lock_time_us (worst of all runs), lock_time_n10_us to lock_time_n14_us, the spread over the seeds and the worst run (table below), lock_missed, fastest_visited_ghz |
| `lasma_model bandwidth --fit F --seed S` | bandwidth_nN_mhz, peaking_nN_db, small_gain_nN and modulation_nN_ps for N = 10 to 14, then bandwidth_mhz and peaking_db once for each N, in the order 10 to 14, so that a row judges every N |
| `lasma_model jitter --fit F --seed S` | jitter_nN_ps and jitter_nN_SOURCE_ps for N = 10, 12 and 14, jitter_ps and jitter_SOURCE_ps (largest over N), ring_pn_1mhz_dbc_hz, ring_pn_frequency_ghz |
| `lasma_model figures --fit F --seed S --lock-seeds LIST` | lock over the seed list, then bandwidth and jitter on seed S, in one run |
| `lasma_model step --fit F --preset P --step-ps X --cycles K` | K lines "cycle phase_error_ps", noiseless |
| `lasma_model search --fit F --n N` | coarse_visit_1 onwards, coarse_visits, final_coarse, fastest_visited_hz, noiseless |
| `lasma_model trace --fit F --n N --seed S` | the lock run of seed S at N and starting phase 0 (one of the runs of `lock`), a line a reference cycle from the write of N to lock: cycle, time_ns, state, coarse, middle, fine, lock, frequency_ghz |
| `lasma_model spectrum --fit F --n N --seed S` | the output's L(f) in dBc/Hz from 10 kHz to 100 MHz in bands of a tenth of a decade, from the jitter runs at N: all sources (total), each source alone, and none |
| `lasma_model search --law L --n N` | the same, on the DCO law alone (the lines that benches/lib/dco_law.sh writes); the reference is the specification's 250 MHz and the TDC, delays and noise take stated neutral values, which move no count of the search |

A seed list holds seeds and inclusive ranges separated by commas, with no spaces, such as `1-64` or `3,7,10-12`. Each seed is from 0 to 4294967295 and may appear once, and a list holds at most 1024 seeds. The model bench judges lock over `1-64`.

| Lock figure | Meaning |
|---|---|
| lock_time_us | worst lock time over every seed, N and starting phase |
| lock_time_n10_us to lock_time_n14_us | worst at that N over every seed and phase |
| lock_seeds, lock_runs | seeds in the list, and runs (80 a seed) |
| lock_seed_best_us, lock_seed_median_us, lock_seed_p90_us | best, median and 90th percentile of the seeds' own worst times, interpolated between ranks; stderr also gives the seeds' worst times in bins of 100 ns |
| lock_late_seeds | seeds whose worst run locks later than 3.2 µs, which leaves less than a fifth of the 4 µs bound |
| lock_worst_seed, lock_worst_n, lock_worst_phase | the worst run; of equal times the first in the order seed list, N, phase |
| lock_worst_attempts | calibrations that the worst run started (more than 1 when a step failed and the sequencer began again) |
| lock_worst_reset_cycles to lock_worst_track_cycles | reference cycles that the worst run spent in RESET, COARSE, MIDDLE, NORM and TRACK, which add up to its lock time |
| lock_longest_reset_cycles to lock_longest_track_cycles | longest stay in each state over the runs that locked |
| lock_missed | runs over every seed that did not lock |

Figures are "name = number" lines on stdout, and progress goes to stderr. A bad command line, fit, preset or seed list (empty, garbled, a seed twice) exits with status 1. A figure that needs lock at an N where the loop did not lock (a DCO that can't reach N·fref, say) prints as nan, with the reason on stderr: bandwidth, peaking, small gain and modulation at that N, the jitter figures at that N, and every worst-of figure that includes it. No row accepts nan, so the row fails rather than passing on the other N, and the command still prints the figures that it could measure. Any other run that can't give its figure (a lost count, a record too short) exits with status 2.

## How each figure is made

Lock time. The loop starts from reset with the DCO's first edge at one of 16 phases spread over a reference period, and N is written to the DIVIDER register on the first clk_ref edge, which restarts the loop through RESET into a full calibration. The lock time runs from that edge to the clk_ref edge on which lock rises, with every noise source on. Every seed of the list runs each N from 10 to 14 at all 16 phases, each run seeded by the seed, N and phase, and lock_time_us is the worst of all runs (5120 on seeds 1 to 64). One seed's worst over its 80 runs spread over 0.35 to 0.64 µs across seeds 1 to 64 on the fits of commit 15c277e, so a single seed does not bound the tail. A run that has not locked after 10000 cycles counts as 40 µs and adds one to lock_missed. A run whose logic raises cal_fail (it then waits in RESET for a restart, so lock can't come) stops there and counts the same. fastest_visited_ghz is the highest law frequency of every code set the logic drove in those runs.

Each run counts its reference cycles by the sequencer state that the cycle's opening clk_ref edge set, so the counts add up to the lock time. A calibration from the write of N spends 17 cycles in RESET (one while the write raises the restart, then RESET's own 16) and 94 to 409 in COARSE (six decisions, each but the last ending as soon as its count shows the sign, and one cycle for the search's done flag). COARSE, MIDDLE, NORM and TRACK until lock vary from run to run, and their counts in the worst run show which state made it late.

Bandwidth and peaking. For each N the loop calibrates from reset with every source on, runs 16384 cycles for the background refinement of the small-signal gain, and then measures the rms of the TDC's input (stop minus start) over 4096 cycles. The reference is then phase-modulated by a sinusoid of half that sigma, at 12 frequencies spaced evenly in log from 0.4 to 32 MHz, and then at four more, 12% either side of the −3 dB point and 20% either side of the highest point. Each frequency is snapped to a whole number of periods in a window of 131072 cycles, settles for 1024 cycles, and its transfer is taken by correlation, with a Hann window, of the DCO edge that ends each count against the reference shift of that cycle. A plain twin of the loop, with the same seed and the same history but no modulation, runs beside it, and the correlation is taken of the difference of the two DCO phases, which removes the noise common to both without biasing the transfer. The −3 dB point is interpolated in log frequency between the first pair of points that brackets it, and the peaking is a parabola in log frequency through the highest point and its neighbours.

Jitter. For N = 10, 12 and 14 the loop calibrates from reset, runs 16384 cycles for the refinement, and then records every DCO edge for 2^19 edges (150 to 210 µs). The edge times less their fitted mean period give the output's time deviation, whose Hann-windowed spectrum is integrated from 10 kHz to 100 MHz. The total has every source on, and each jitter_SOURCE_ps is a run with that source alone, so the loop's own dither and quantisation act in each.

The sources do not add in rss. Near the lock point the TDC is a sign detector whose gain is set by the jitter that dithers it, and the refinement follows that gain, so each source alone runs the loop at a different small-signal gain. A DCO source alone can therefore read more than all sources together, because with less dither the loop tracks the DCO's wander less well below the bandwidth.

Trace and spectrum. The trace counts each cycle under the state that its opening clk_ref edge set, as the lock figures do, and gives the codes at the cycle's end with their law frequency. The spectrum repeats the jitter runs at one N, on the same seeds, and adds a run with no source, which holds the loop's own dither and quantisation. Each band is the mean of the whole bins that it holds, so the bands' powers add up to the printed jitter of the same run. The sources add up to the total above a few times the bandwidth, each less the run with no source, since there the loop leaves them alone; below it they do not, for the reason above.

Ring phase noise. The DCO runs free, with no logic, at the codes nearest dco_noise_hz, for 2^20 edges with both DCO sources on. The spectrum of its period deviations, divided by the difference's gain 4·sin²(πf/f_edge), gives the phase noise, averaged as f²·L(f) from 0.8 to 1.25 MHz.

Step response. The preset's codes, fraction, N and gains are written to the registers with the start state TRACK and the dither bit from the preset, and the loop restarts through RESET with the DCO held. On the clk_ref edge that enters TRACK the DCO starts so that its first feedback edge comes fb_start_ps after that edge. From the next reference cycle on, every ref_in edge is shifted by X ps (a positive X delays the reference, so the feedback edge reads early by X). Each line is a feedback edge, numbered from 0, with its fb_clk edge minus the ref_clk rising edge before it, as the transistor loop bench measures it. No noise is on.

Search. The loop calibrates from reset at N, noiseless, and every coarse code driven while the state is COARSE is listed in order, with the highest law frequency among those code sets.

## CPU time and figures on the corner fits

CPU time of each command on this machine, with the logic of this tree, on the ss fit and one core (taskset), so the wall time is the CPU time. Every row but the first is from commit 2e51e81.

| Command | CPU |
|---|---|
| check, step (60 cycles), search, trace | under 0.1 s each |
| spectrum, one N (synthetic tt fit, this tree) | 0.8 s |
| lock, one seed | 0.1 s |
| lock, seeds 1 to 64 | 7.9 s (10.3 s at tt, 8.7 s at ff) |
| jitter | 2.9 s |
| bandwidth | 51 s |
| figures, lock on seeds 1 to 64 | 74 s |

The lock runs go one after another. The bandwidth sweep takes most of the time: 16 frequencies, two loops, 132,000 cycles each, for each of five N. The five N run side by side, each in a child process of its own, and each is seeded by its N, so the figures are those of a run one after another; a child that fails or answers short stops the model with an error. Every count is fixed in runs.cpp, so a run's length never depends on the machine's speed. The step command also reads a fit without the six noise keys (the loop bench's noiseless fit), and every other command refuses one.

These are model figures from `lasma_model figures --fit FIT --seed 1 --lock-seeds 1-64`, on the fits that the model bench wrote from the schematic at each corner, as the model bench printed them in the CI run of 4d94ae0 (its fits differ from the committed ones, those of the CI run of c9ddba7, only in the ring's two noise figures). The jitter is an estimate from the ring's ISF and .noise and the blocks' edge noise.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock time, worst of 5120 runs on seeds 1 to 64 | 2.70 µs | 2.39 µs | 2.85 µs |
| lock time, best, median and 90th percentile of the seeds' worst runs | 2.22, 2.36, 2.48 µs | 1.99, 2.07, 2.24 µs | 2.48, 2.57, 2.68 µs |
| seeds over 3.2 µs | 0 | 0 | 0 |
| worst run's cycles in COARSE, MIDDLE, NORM | 261, 200, 163 | 204, 170, 130 | 298, 100, 174 |
| longest COARSE, MIDDLE, NORM of any run | 266, 200, 174 | 220, 212, 158 | 301, 209, 199 |
| fastest frequency driven from reset to lock | 3.93 GHz | 3.78 GHz | 4.50 GHz |
| bandwidth, N = 10 to 14 | 3.77 to 4.81 MHz | 3.89 to 4.74 MHz | 3.58 to 4.12 MHz |
| peaking, largest | 1.34 dB | 1.36 dB | 1.17 dB |
| refined KP_SMALL, N = 10 to 14 | 0.66 to 1.12 | 0.67 to 0.99 | 1.02 to 1.26 |
| jitter 10 kHz to 100 MHz, N = 10, 12, 14 | 1.66, 1.81, 1.64 ps | 2.08, 2.13, 2.07 ps | 1.38, 1.33, 1.38 ps |
| jitter with dco_white, dco_flicker alone (largest over N) | 1.47, 1.49 ps | 1.93, 1.68 ps | 1.22, 1.28 ps |
| jitter with refrx, tdc, retime alone (largest over N) | 0.65, 0.67, 0.66 ps | 0.72, 0.73, 0.71 ps | 0.38, 0.44, 0.38 ps |
| free-running ring near 3.0 GHz, L(1 MHz) | −90.9 dBc/Hz | −89.4 dBc/Hz | −91.5 dBc/Hz |

The bins of 100 ns held 11, 39, 7, 6 and 1 of the seeds' worst runs from 2.2 µs at tt, 4, 35, 15, 6 and 4 from 1.9 µs at ss, and 8, 33, 18, 4 and 1 from 2.4 µs at ff. On seeds 1001 to 1256, run once outside CI on the fits of the CI run of 656a484 (`lasma_model lock --fit FIT --lock-seeds 1001-1256`), the worst of 20480 runs a corner read 2.81, 2.83 and 3.12 µs, no seed's worst passed 3.2 µs and no run missed; the worst at ss took a MIDDLE retry (329 cycles in MIDDLE) within its first attempt. Before the search decided early, the CI run of c9ddba7 read 3.57, 3.44 and 3.49 µs over seeds 1 to 64, with COARSE at 409 cycles in every run. The CI run of 656a484, whose fits differ from these by a part in 10^11 in the ring's noise figures, gave the same figures except the peaking at tt, 1.26 dB, so one seed's peaking scatters by about 0.1 dB.

The figures for one source alone do not add in rss, because each source dithers the TDC differently and the refinement then sets a different small-signal gain. Every figure, alone or total, includes the logic's own fine-code dither, which runs in every locked run.

Lock over seeds 1 to 64 on the committed fits reads as follows (model, `lasma_model lock --fit tests/cases/model/fit_CORNER.txt --lock-seeds 1-64` at commit 2e51e81). No run missed lock. Seed 1 alone reads 3.04, 3.24 and 3.46 µs on these fits.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock time, worst of 5120 runs | 3.24 µs | 3.50 µs | 3.65 µs |
| worst seed, N and phase | 24, 11, 8 | 7, 12, 4 | 26, 13, 9 |
| least and most of the seeds' worst | 2.89, 3.24 µs | 2.92, 3.50 µs | 3.01, 3.65 µs |
| median and 90th percentile of the seeds' worst | 3.02, 3.12 µs | 3.06, 3.23 µs | 3.19, 3.39 µs |
| seeds whose worst is later than 3.2 µs | 3 of 64 | 9 of 64 | 29 of 64 |
| worst run's cycles in RESET, COARSE, MIDDLE, NORM, TRACK | 17, 409, 135, 140, 110 | 17, 409, 255, 127, 66 | 17, 409, 310, 143, 33 |
| longest MIDDLE, NORM, TRACK over all runs | 202, 170, 173 | 255, 155, 154 | 310, 194, 134 |

At ss and ff the worst run is set by MIDDLE, which took 255 and 310 of its 320 allowed cycles, while COARSE's 409 cycles are the same in every run. MIDDLE now gives up a try after 256 cycles and tries once more within the attempt (the logic's user guide, MIDDLE). On the fits committed since, the same command at b7e01b2 reads 3.344, 3.16 and 3.448 µs at tt, ss and ff, the worst run at its first attempt, and the longest MIDDLE of any run takes 215, 196 and 240 cycles, so no run retried; the figures equal those of the logic without the retry (9ad846e).

## Preset file

The step command reads lasma_preset.txt, "key value" lines with every key once: coarse, middle, fine (0 to 63), fraction (0 to 4095, in 1/4096 code), n (8 to 15), kp, ki, kp_small, ki_small (fine codes per error unit, 0 to 15.9998, written to the registers rounded to Q4.12), fb_start_ps (from 0 to below the reference period) and dither (0 or 1, CONTROL bit 8).

## Library

lasma_loop.hpp holds the loop as a class, for a bench of your own. Compile with `$(MODEL_INCLUDES)` and link with `$(MODEL_LINK)` from mk/model.mk, after `make model-library`.

```cpp
lasma::Fit fit = lasma::read_fit("fit_tt.txt");
lasma::LoopOptions options;
options.seed = 7;
lasma::Loop loop(fit, options);
loop.write_register(lasma::address::divider, 12 - 8);
loop.run_cycles(2000);
if (loop.status().lock)
    loop.set_drift_hz(2e6);
```

| Member | Action |
|---|---|
| `Loop(fit, options)` | builds the loop and resets the logic; options hold the seed, the noise sources (all on unless switched), the first ref_in edge, the first DCO edge, a held DCO and a reference that starts off |
| `write_register(address, value)` | drives the write port and runs one reference cycle, so the rising edge samples it |
| `read_register(address)` | combinational read of reg_read_data, no time passes |
| `run_cycles(n)` | runs until n more reference cycles have passed; a stopped reference still counts its nominal cycles |
| `set_reset(asserted)` | drives rst_n at the present time |
| `start_dco(count_end_ps)` | starts a held DCO as if a divider count had just ended at that time |
| `set_drift_hz(hz)`, `set_code_offset(codes)` | change the DCO law from the next DCO cycle on |
| `stop_reference()`, `start_reference()` | stop ref_in after the present cycle, or resume on the next nominal reference cycle |
| `set_reference_shift(function)` | shift of each ref_in edge in ps, by reference cycle |
| `status()` | state, coarse, middle, fine, div_s, lock, cal_fail, ref_lost |
| `on_feedback(function)`, `last_cycle()` | every feedback edge as a Cycle: its time, the ref_clk edge before it, the phase error (fb minus ref_clk), the DCO edge that ended the count, its reference cycle and the TDC word |
| `record_dco_edges(vector)` | appends every DCO edge time, until called with nullptr |
| `now_ps()`, `reference_slot()`, `reference_edge_ps()`, `dco_frequency_hz()`, `fastest_hz()` | time, reference cycle, last ref_clk rise, law frequency at the codes acting, highest law frequency driven |

Register addresses and CONTROL bits fixed for every build of the logic are in `lasma::address` and `lasma::control`. runs.hpp adds `start_manual` (a start in TRACK from a preset), `run_to_lock`, `codes_for` (the codes nearest a frequency by the law) and the measurements behind each figure.

## Tests

tests/suite_model.sh builds the model and runs build/bin/lasma_model_test and the command line. The known-answer cases are these.

| Case | Check |
|---|---|
| law_ring_capacitance_mack | C_ring equals tools/mack's node capacitance at 36 code sets |
| law_band_ends, law_code_slows, law_divider_count, law_white_fm_sigma | band ends of the synthetic fit, each bank slows the ring, N = 8 + div_s, the period jitter's closed form |
| tdc_lock_point, tdc_saturated, tdc_falling_edge, tdc_sign_sweep | ±1 either side of flop 4's flip, saturated words, 11100000 one flip past the high time, no wrong sign within 1.9 ns of lock |
| ring_white_fm_1mhz, ring_flicker_fm_300khz, ring_flicker_fm_1mhz | free-running phase noise of each DCO source within 1 dB of the fit's levels |
| ring_white_fm_jitter | white FM integrated from 1 to 100 MHz within 10% of 2·L(1 MHz)·(1 MHz)²/(2π f)²·(1/f1 − 1/f2) |
| linear_loop_bandwidth, linear_loop_peaking | a linear TDC (uniform 8 ps taps dithered by half a tap, equal gains on both slopes) within 0.2 MHz and 0.2 dB of the discrete-time closed form with the logic's latency |
| tone_amplitude, tone_transfer, jitter_band_inside, jitter_band_outside, jitter_short_record | known sinusoids through the measurements |
| response_points, response_points_reversed, largest_both_orders | bandwidth and peaking from points given in either order, the worst of unequal values in both orders |
| lock_worst_both_orders, lock_seed_spread_both_orders | the worst run (3.8 µs on seed 7 of ten), the median (3.15 µs), the 90th percentile (3.53 µs), four seeds over 3.2 µs, the best seed (2.9 µs) and the bins of 100 ns from 2.9 µs (2, 2, 1, 1, 1, 1, 1, 0, 0, 1), from unequal per-seed runs given in both orders |
| lock_missed_run, lock_no_runs | a missed run counts as 40 µs whether it comes first or last, and no runs at all are refused |
| percentile_known | percentiles of short lists with known answers, and an empty list refused |
| seed_list_* | `1-64` and a mixed list read in order; an empty list or item, a trailing comma, garbage, a sign, a space, a backwards range, a seed twice, a seed over 32 bits and more than 1024 seeds refused |
| lock_state_cycles | a noiseless calibration at N = 12 on the synthetic fit spends 17 cycles in RESET and 94 to 408 in COARSE, and its counts add up to its lock time |
| lock_state_cycles_cal_fail | the synthetic ring with its k doubled can't reach N = 14, fails three searches and raises cal_fail after the write of N, the cycles being RESET's 49 and COARSE's 282 to 1227 alone |
| fit_* , preset_out_of_range | each bad fit and preset refused with its reason, including the two sign errors |

The suite also runs the command line on the good fit, on the bad fits and seed lists (exit status 1 with the reason), lock on the ss fit over seeds 1 to 3 against each seed alone (the same worst time and seed, with the worst run's state cycles adding up to it), and the noiseless step response of tests/cases/model/known/preset_tt_3ghz.txt, which must start at 47.58 ps and settle within a tap of the lock point. It runs the trace on the synthetic fit at N = 12 (consecutive cycles, states in the sequencer's order, lock on the last line alone, codes at 3.0 GHz within 0.5%), the spectrum at N = 12 against the jitter command (each column's power within 0.2% of its printed jitter, and the sources' powers from 20 to 100 MHz, each less the run with no source, within 10% of the total), and both on a missing, garbled and incomplete fit.

A TDC with uniform taps and no noise is not linear, because the loop cancels the modulation to well under a tap inside its bandwidth. The closed-loop check therefore dithers the TDC by half a tap (doc/failures/model-linear-tdc.md).
