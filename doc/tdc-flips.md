# TDC flip points

The model decides the TDC's word from eight flip points. Flop i reads 1 when the start pin (ref_clk at the TDC)
rose more than flip i before the stop pin (fb_clk at the TDC), both taken at half the supply. The model bench's
flips part measures these points with the TDC's own drivers, so that the fit sees the edges that the loop sees.

## Bench

`benches/flips.sh` drives `lasma_detector`, the part of `lasma_top` that holds the receiver, the TDC, the retiming
flop and the flop's clock buffer on p45, with every load that the top level puts on their nets. Its sources are the
following.

| Pin | Source |
|---|---|
| ref_in | 0 to vdd in 100 ps through 100 ohm, as in the loop deck; its delay sets the nominal offset |
| p45 | the ring run's p45, replayed for two ring periods from a quarter period after a rise |
| div_out | high at the first fall of p45, low about the second, so fb_clk rises once, on the second |
| vdd, vdda | through 1 ohm and 0.1 nH, with 10 pF and 20 pF of decoupling |

Each run is one transient of about 540 ps. The replay's first ring period must stay in every run. A start 35 ps
before the p45 rise that precedes the sampling edge, with the retiming flop's state set by `.ic` (fb_clk and the
flop's output stage low, its precharged stage high), moved every flip at ss by about -0.11 ps, and the same `.ic` on
the full replay turned flop 0's bit in a run 0.016 ps below its flip. The TDC must therefore see fb_clk driven low by the first fall of p45, as in
the loop. Without the p45 rise in the run, fb_clk also came 0.3 to 0.9 ps late.

The pin offset is read in every run from the crossings of fb_clk and ref_clk. The word is read 120 ps after the
sampling edge and again at 100 ps, and a run in which a flop is undecided at either read or changed between them
is run again alone, not with the rest of its deck, with the reads at 218 and 193 ps. A run that has not resolved
then fails the search. Near a flip the
flops can take longer than 100 ps to resolve, mostly at ss. Note that a flop which has not begun to move at the
early read is not caught. At ss the flops of a run 8 ps from any flip crossed half supply 81 to 85 ps after the
sampling edge.

A first run places a grid of pin offsets from -24 to 120 ps in 16 ps steps. Flops 0 and 7 are then halved until
their brackets are 1/16 ps wide. The inner flops lie within 0.15 ps of the line through these two at every corner,
so one round runs 0.25 ps either side of that line for each, and every later round runs once at the middle of each
bracket wider than 1/16 ps. A run serves every flop whose bracket holds it, and a flip that the line misses is
found by halving. Each flip is placed halfway between the pin offsets of its last bracket, so it lies within
1/32 ps of the true crossing at that step. A search takes 57 runs in 14 rounds. You can set the bracket width with
`LASMA_FLIPS_RESOLUTION_PS` (0.03125 for the time-step record).

The model bench starts the part beside its edge runs, after the ring run, and the loop bench reads its lock offset,
mean tap and step placement from the same file. The loop bench searches to brackets of 1/4 ps, since the loop deck's
own 2 ps step moves its TDC's flips by tenths of a picosecond (note on the ring as fingers), which takes 41 runs
instead of 57 at tt (`signoff sim` at 89ceeb9). Each round's runs are dealt over as many decks as the bench's thread
budget allows, one under signoff, and each run resets the circuit, so the deal moves no flip. The TDC bench keeps
its own ramp-driven search for its sign check, and so does the settling bench, which makes no ring run.

## Time step

You can set the bench's largest time step with `LASMA_FLIPS_STEP_PS`. Each corner was searched at 0.5 and at
0.25 ps (schematic, commit 744d819, outside signoff: `benches/model.sh law ring` with `LASMA_NOISELESS=1` on the
corner's header from `make dco-netlist`, then `benches/flips.sh` on that ring wave, brackets of 1/32 ps). Halving the step moved no flip
by more than 0.034 ps, about one bracket, so the bench uses 0.5 ps.

| Corner | Flips at 0.5 ps (flop 0 to 7), ps | Largest move at 0.25 ps | Mean tap | CPU at 0.5, 0.25 ps |
|---|---|---|---|---|
| tt | 2.564, 10.818, 19.206, 27.520, 35.802, 44.106, 52.399, 60.675 | -0.034 ps (flop 5) | 8.302 ps | 358, 541 s |
| ss | 2.597, 13.783, 25.111, 36.271, 47.412, 58.585, 69.742, 80.898 | -0.033 ps (flop 2) | 11.186 ps | 474, 703 s |
| ff | 2.530, 8.852, 15.332, 21.738, 28.146, 34.551, 40.958, 47.345 | -0.033 ps (flop 6) | 6.402 ps | 334, 541 s |

The bench does not repeat this check in every run, because the run at half the step costs one and a half times the
bench again. Rerun both steps at every corner after you change a block in the detector or the replay.

## CPU

The search was rerun with the bench of commit 65c24cb on the time-step record's ring waves (schematic, outside
signoff, 0.5 ps step) and compared flop by flop with the record's flips at 0.5 ps. The three corners ran side by
side on six cores, twelve decks at once. Run again alone on idle cores, tt and ff took 263 and 272 CPU s with the
same flips, so the sharing moved the figures by about 5% at most.

| Corner | CPU before, after | Runs before, after | Decks run again with the long reads | Largest move |
|---|---|---|---|---|
| tt | 358, 264 s | 80, 57 | 0 of 37 | 0.029 ps (flop 2) |
| ss | 474, 482 s | 80, 57 | 13 of 37 | 0.032 ps (flop 4) |
| ff | 334, 259 s | 80, 57 | 0 of 37 | 0.040 ps (flop 1) |

The cut is short of the two thirds that was sought. The runs that the line through flops 0 and 7 saves pay at tt and
ff, but a run is still 540 ps long because of the first ring period. At ss the flops near a flip often take longer
than 100 ps to resolve, and the decks run again with the long reads cost 139 CPU s, so the search at ss costs as
much as before. A later early read at ss, or a start after the first fall of p45 with the TDC's state set without
`.ic` on fb_clk, was not tried. Running again only the runs that had not resolved, not their whole decks, found the
same eight flips at ss to the fourth decimal on the ring wave of the fingers at e012b80 and took 482 against 493 CPU
s (outside signoff, four decks, 13 runs again in both), since most of those decks held one or two runs; with one
deck a round under signoff a deck holds up to twelve.

## Against the ramp-driven flips

The TDC bench drives its pins with 7 and 10 ps ramps. Its flop 4, the lock offset, sat at 36.24, 48.73 and
28.02 ps at tt, ss and ff in the committed fits before this change, against 35.80, 47.41 and 28.15 ps with the
receiver and the retiming flop. The ramps stand for the loop's edges at tt alone, so the gap is largest at ss, where
the receiver's and the flop's edges are slowest.
