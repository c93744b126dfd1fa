# Co-simulation of the logic in ngspice

The logic of rtl/ runs inside ngspice through the XSPICE d_cosim model, with Icarus Verilog as the digital simulator (simulation="ivlng"). Two subcircuits are provided. lasma_logic_cosim holds the logic alone, for the transistor loop. lasma_settle_cosim holds the logic together with an event-driven behavioural DCO, divider and retiming flop, for the settling run. In the second, the DCO's edges stay inside Icarus and only fb_clk and lock cross into the analog side, so ngspice steps finely only around the receiver's and the TDC's activity.

## Building

`make cosim` compiles both models with Icarus 13 into build/cosim/ and writes the usable includes next to them:

| File | Use |
|---|---|
| build/cosim/lasma_logic_cosim.inc | `.include` this for lasma_logic_cosim |
| build/cosim/lasma_settle_cosim.inc | `.include` this for lasma_settle_cosim |
| build/cosim/lasma_logic_cosim.vvp, lasma_settle_cosim.vvp | the compiled models |

benches/cosim/lasma_logic_cosim.inc and lasma_settle_cosim.inc are templates. benches/cosim/build.sh writes the absolute path of build/cosim into the generated copies, so a deck finds its model from any working folder. Run `make cosim` again after the tree moves.

## Models

Both models are built from the same Verilog, so a change to the logic's boot, its pins or its log reaches both.

| File | Contents |
|---|---|
| lasma_logic_cosim.sv, lasma_settle_cosim.sv | the d_cosim modules |
| lasma_cosim_core.sv | the logic, its boot, the preset codes on the pins until the boot ends, and the cycle log |
| lasma_cosim_boot.sv | the preset loader and the boot clock |
| lasma_cosim_fit.sv | the loader of the DCO law (settling run) |
| lasma_cosim_keys.sv | the reader of `key value` files and the error lines of both loaders |
| lasma_cosim_log.sv | the cycle log |
| benches/behav/lasma_behav_feedback.sv | the behavioural DCO, divider and retiming flop (settling run), shared with the logic testbench |

Each d_cosim module has one input vector and one output vector, whose bits run MSB first in the order of the bridges in its include, because Verilator's vlnggen reorders separate ports. The output vector is 2-state. The logic's outputs are unknown until the presets load, one boot step (0.01 ps) after time zero, and in a 4-state vector of lasma_settle_cosim the unknown lock bit left with fb_clk's first change at time zero and added an event at 3 ps that moved every later time step of the deck.

## Subcircuits

    .subckt lasma_logic_cosim ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7
    + c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 s0 s1 s2 lock vdd vss

    .subckt lasma_settle_cosim ref_clk q0 q1 q2 q3 q4 q5 q6 q7 fb_clk lock vdd vss

| Pin | Direction | Path |
|---|---|---|
| ref_clk, fb_clk, q0..q7 | in | adc_bridge, threshold vdd/2 against vss, 1 ps delay |
| c0..c5, m0..m5, f0..f5 | out | dac_bridge, 0 to vdd against vss, 18 ps edges, straight to the DCO's code pins (the DCO buffers each bit inside) |
| s0..s2, lock | out | dac_bridge, then one BUFx2_ASAP7_75t_R on vdd |
| fb_clk (settle) | out | dac_bridge, then one BUFx2_ASAP7_75t_R on vdd |

The d_cosim output delay is 1 ps in lasma_logic_cosim and 3 ps in lasma_settle_cosim, and every bridge delay and edge is set. d_cosim cuts a time step that ends more than its output delay after an Icarus output, and it drops the inputs of that step that fall within a third of the delay after the output. In the settling run the behavioural feedback edge leaves Icarus within a picosecond of the reference edge near the lock point at tt, and with a 1 ps delay the logic lost three reference edges there, which restarted its lock count (design-failure note "Settling run: reference edges lost in the co-simulation"). A delay above the settling deck's largest step (2 ps) sends every output without a cut, so no input is dropped. Each net between a dac_bridge and its buffer carries the 0.15 fF wire load, scaled by wscale. In both subcircuits fb_clk reaches the logic's clk_fb (edge counter and reference watchdog) as well as the cycle log.

In lasma_settle_cosim, a digital fb_clk edge takes 33.9 ps to reach vdd/2 on the fb_clk pin (3 ps d_cosim delay, 9 ps to the middle of the 18 ps edge, 21.9 ps in the buffer), measured at tt into 2 fF by tests/cases/rtl/cosim_settle.cir (kit cell, schematic). Give that delay as t_bridge_ps in lasma_fit.txt, or measure it at the bench's corner and load.

## What a deck must provide

- The kit cell BUFx2_ASAP7_75t_R. $SIGNOFF_NETLIST holds it, because lasma_dco uses it for its bit buffers. Your own decks need the renamed kit copy.
- The parameters vdd and wscale (the sign-off header defines both).
- lasma_preset.txt, and for the settling run lasma_fit.txt, in the working folder.
- At most one of the two subcircuits, instanced once. Icarus runs as a single simulation in the ngspice process.
- A single analysis a process. A VVP simulation runs once, so an `op` followed by `tran` fails with "This VVP simulation has already run".
- `.option abstol=1e-10`. The kit cells' 10 µΩ parasitic resistors carry rounding noise above the default 1 pA current tolerance, and with a static buffer input Newton then stalls ("Timestep too small ... trouble with node ...n_m0_g"). This shows with the code buffers inside the DCO as well.

Every run prints `LASMA_COSIM_READY:` lines when its inputs are accepted and `LASMA_COSIM_ERROR:` lines when something is wrong. A bench must find one ready line for lasma_logic_cosim, two for lasma_settle_cosim (presets, then the DCO), and no error line, and fail otherwise. After an error in the presets the logic stays in reset (codes 32, N = 12, lock low), and after an error in the fit the behavioural DCO does not start. ngspice itself finishes normally in both cases.

## Start-up

At time zero the model reads lasma_preset.txt, asserts reset one boot step later, writes the presets through the logic's register port on a boot clock that runs in femtoseconds, and clocks the sequencer through RESET into TRACK. A reset asserted at time zero itself is missed by any flop whose process the simulator starts after it, which left the feedback edge counter unknown. The pins carry the preset codes from the start, so the boot never shows on them. At the operating point every d_cosim output reads 0, which is how XSPICE starts the model, so the code pins reach their preset levels only 1 ps + 18 ps into the run. A deck that must hold the DCO in a preset state from t = 0 has to start it with `uic` and initial conditions. From this manual start the logic's TRACK limit applies: a run that has not locked 512 cycles after the boot restarts through RESET, and the reference watchdog restarts the loop if fb_clk runs without ref_clk (see rtl/README.md).

The boot clock stops high and hands over to ref_clk on its first rising edge, which the logic does not see as an edge. The logic's first sample is therefore taken on the first falling edge of ref_clk and acts on the second rising edge.

## lasma_preset.txt

One `key value` pair a line. Blank lines and lines starting with `#` are skipped. Every key must appear exactly once, and an unknown key, a value out of range or a value that is not a plain number is an error.

| Key | Range | Meaning |
|---|---|---|
| coarse | 0 to 63, whole | coarse code |
| middle | 0 to 63, whole | middle code |
| fine | 0 to 63, whole | fine code |
| fraction | 0 to 4095/4096 | integrator fraction above the fine code |
| n | 8 to 15, whole | divide ratio N |
| kp | 0 to 16 | large-error proportional gain (errors of ±3 or more), fine codes per error unit, rounded to 1/4096 |
| ki | 0 to 16 | large-error integral gain, fine codes per error unit per cycle, rounded to 1/4096 |
| kp_small | 0 to 16 | small-signal proportional gain (errors of ±1), same units |
| ki_small | 0 to 16 | small-signal integral gain, same units |
| fb_start_ps | 0 to 1e9 | settling run only: time of the first fb_clk crossing of vdd/2, in ps; lasma_logic_cosim accepts and ignores it |
| dither | 0 or 1 | CONTROL bit 8, the fine-code dither; 1 as CONTROL leaves reset |

An error unit is half a TDC tap (the logic's error is 2·ones − 9). The boot writes CONTROL with the start state TRACK and the dither bit from the dither key, so the loop runs from exactly these codes and gains. The loop, settle and track benches set the dither on, as a chip leaves reset. The integrator starts at fine + fraction, so a fraction that matches the fitted law starts the loop in lock. The logic's reset gains are kp 0.8999, ki 0.01416, kp_small 0.4500 and ki_small 0.00708 (registers 3686, 58, 1843 and 29).

## lasma_fit.txt (settling run)

The DCO's frequency follows

    f = f_hz + hz_per_coarse·(coarse − coarse_ref) + hz_per_middle·(middle − middle_ref)
             + hz_per_fine·x + hz_per_fine2·x²,   x = fine − fine_ref

Each DCO cycle takes its period from the codes acting at its rising edge. The same file rules apply as for the presets.

| Key | Range | Meaning |
|---|---|---|
| f_hz | 1e9 to 1e10 | frequency at the reference codes |
| coarse_ref, middle_ref, fine_ref | 0 to 63 | reference codes of the fit |
| hz_per_coarse, hz_per_middle, hz_per_fine | negative | slope a code; a larger code adds capacitance |
| hz_per_fine2 | −1e6 to 1e6 | curvature of the fine law, Hz a code squared |
| t_fb_offset_ps | 0 to 2000 | delay from the DCO edge that ends a count to fb_clk at vdd/2 (phase buffer, divider and retiming flop) |
| t_bridge_ps | 0 to 200 | delay of the bridge and buffer on fb_clk, see above; must be below t_fb_offset_ps |
| t_code_ps | 0 to 2000 | delay from the logic's clock edge to the new codes reaching the DCO; they act from the first DCO cycle that starts after it |

The first DCO edge comes at fb_start_ps − t_fb_offset_ps, which must be 1 ps or later. The divider counts N DCO edges, its output rises on the edge that ends a count and stays high for N/2 of them, and the retiming flop is modelled as the delay t_fb_offset_ps − t_bridge_ps from that DCO edge to the digital fb_clk edge. N is read when a count ends, as in the TSPC chain.

## Logs

Both models write lasma_logic_log.txt in the working folder, one line for each rising edge of ref_clk after the boot:

| Column | Meaning |
|---|---|
| time_ps | rising edge of ref_clk as the logic saw it (up to one ngspice step after the analog crossing) |
| fb_ps | the last rising edge of fb_clk before it, as the logic saw it |
| word | TDC word used at this edge, q7 first |
| state, lock, in_range, early, late | logic status after the edge |
| coarse, middle, fine, n | codes and N driven after the edge |

lasma_settle_cosim also writes lasma_settle_log.txt, one line for each fb_clk edge:

| Column | Meaning |
|---|---|
| fb_ps | expected fb_clk crossing (digital edge + t_bridge_ps) |
| dco_edge_ps | the DCO edge it came from |
| dco_cycles | DCO cycles since the start |
| mean_f_hz | mean DCO frequency over the last feedback period |
| coarse, middle, fine, n | codes acting in the DCO and the N of the count |

## Checks

tests/suite_rtl.sh runs both subcircuits at tt with ideal sources. The logic deck (tests/cases/rtl/cosim_logic.cir) drives a TDC word that reads −1 (ones = 4), then +3 for one cycle and early (−9) for another, with the small-signal gains at zero, and checks the pins cycle by cycle (fine 32, 29, 31, 40, 32), the preset coarse, middle and N, and lock rising on the 32nd qualifying cycle (173 ns). The settling deck (tests/cases/rtl/cosim_settle.cir) checks the first fb_clk crossing against fb_start_ps within 2 ps, a feedback period of 4000.0 ps at the preset, a shorter period while the word reads late, and 3999.6 ps at the fine code the filter settles on. A third deck (tests/cases/rtl/cosim_crossing.cir) holds the filter and lets the feedback edge drift by 0.1 ps a cycle across the logic's reference edge: lasma_meas locklog must find every one of its 40 cycles in the log and the lock flag rising once, at cycle 35. With a 1 ps output delay the log skips cycles 7 to 9 and the check fails. Further cases feed each file missing, with an unknown, a missing or a repeated key, a garbled value, a value out of range, a dither flag of 2, two values on a line, a fractional N, a fine slope of the wrong sign and a bridge delay above t_fb_offset_ps, and each must end in an error line with no ready line.
