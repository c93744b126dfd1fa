# Changes to the plan

These are the places where a measurement showed the architecture's plan wrong or out of reach, and what the design
does instead. Every figure is from the schematic, in the landing's CI run unless another run is named.

## Fine step and loop gains

The plan's nominal loop took a 250 kHz fine step at tt. The built DCO's fine gain at 3.0 GHz, tt is 140 kHz a code
(loop bench's code search at a 1 ps step), because the fine step is sized at ss and 3.5 GHz, where it is largest
(289 kHz there), and shrinks towards the loaded end of the band. One fine code therefore moves the feedback edge by
0.19 ps a reference cycle, not 0.33 ps. The filter's gains keep their design on the discrete-time loop (alpha
about 0.09, zeta about 1.2), and both loop benches rescale KP and KI by the measured fine gain and TDC tap, as the
sequencer's normalisation will. At tt this gives KP = 4.02 and KI = 0.063.

## TDC taps

A tap is two inverters, not one. With one-inverter taps read in adjacent pairs the flops flipped two at a time.
The TDC holds 160 transistors, and the loop deck 759 against the plan's 700.

## Middle span

The middle bank's half span misses DR-3's landing-error target at every corner (ff, 2.5 GHz: 3.36% against 5.94%),
because the fine-step limit caps the middle span at about 11% at ss and the same bank gives about a third of that
at ff. The coarse search's landing error must be absorbed by MIDDLE's carry into the coarse bank. The lock-time
row of the model will show whether that suffices.

## Phase buffers

The plan leaves the chain to the design. Each ring node drives one inverting first stage, p0 and p90 then drive
two stages in parallel into their 20 fF trees (24 ps edges at ss, against 61 ps from one stage), and every other
first stage carries 2.1 fF, the load of those two stages. The divider's clock comes from the first stage on p180
and the retiming clock from the one on p45, so the retiming edge still follows the divider's by 5T/8.

## Calibration cycle counts

The plan gives COARSE 384 cycles, MIDDLE at most 160 and NORM at most 128. Each search decision skips 4 cycles
before its 64-cycle count, so that the count never spans a code change, which makes COARSE 408 cycles at the most.
Each bit but the last decides as soon as its count stands two edges from its counted cycles, where the sign can no
longer change, so a trial far from the target decides within a few cycles, and the longest COARSE in the model's lock runs over
seeds 1 to 64 on the fits of c9ddba7 took 266, 220 and 301 cycles at tt, ss and ff instead of a fixed 408 (design
review R6-4). The last bit counts its whole
window, because only the whole count tells a band at most 10% short from a refused one 12.5% short. MIDDLE took
up to 179 cycles in the Icarus sweep over 16 starting phases and up to 234 in the logic bench's runs with middle
offsets (model), and NORM up to 193 and 192, because NORM times seven-tap legs of the fine bank across the TDC's
window, which shorter legs could not match in precision. Lock from reset still comes within 3.2 us at every corner
and N in the model (lock time row), so the counts stand as the logic's user guide gives them, and the plan's cycle
budgets stay open in `signoff/pending`. A MIDDLE that does not freeze within 256 cycles no longer fails the attempt:
it tries once more from the held coarse code or its neighbour, so a failed first try costs no new search.

NORM fails its attempt when its legs do not finish within 384 cycles, no longer 224. `make wires` showed that the
TDC's tap grows by about a third when every estimated wire load doubles, and NORM's legs, timed across the TDC's
window, grow with it: at ff NORM then needed 238 cycles, lock from reset read 7.31 us on the 224-cycle limit, and
2.89 us on the new one (model, fits from the schematic at twice the wire loads, design-failure note on NORM's
limit). An attempt is now at most 1832 cycles and cal_fail rises within 5496 cycles.

## TRACK's start and NORM

The plan presets the fine integrator from MIDDLE's residual drift, converted by one middle step (R3-3). MIDDLE's
freeze rule leaves the drift anywhere within half an error unit a cycle, up to about 12 fine codes in the logic
bench's runs, so no such preset lands reliably within 3 codes. NORM instead times the phase across the TDC's window at fixed codes and takes
the fine code at which the DCO runs at N times the reference from a pair of legs, and TRACK starts there, within 1.6
to 2.2 fine codes of its settled code at the largest drift that MIDDLE's rule allows (logic bench, model, with the
freeze rule's neighbour check and the fits of the TDC bench's faster edges).

## Dither amplitude

The plan dithers the fine code by one code (under 0.35 ps a cycle). Over a 4096-cycle block that reads only 66 to
230 against a noise of 64, so the refined gain scattered to its clamp. The dither is 2.5 KP codes (1 to 6 codes),
about 0.22 error units, with 0.35 to 0.65 ps rms of edge movement. The model carries it, since it runs the logic
exactly, so the jitter row includes it.

## Reference watchdog

The plan clears lock after four feedback edges without a reference edge. The reference edge reaches the clk_fb
domain through two synchroniser flops, and the search can run the feedback clock 1.5 times faster than the
reference, so the watchdog counts four feedback edges after the synchronised reference edge, and ref_lost rises on
the sixth feedback edge after the last reference edge.

## Middle span

The middle bank's half span still misses DR-3's landing-error target (ff, 2.5 GHz: 3.36% against 5.94%). MIDDLE's
carry into the coarse bank absorbs the rest: lock from reset comes within 4 us at every corner, N and starting
phase, worst over seeds 1 to 64 (3.34, 3.16 and 3.45 us at tt, ss and ff on the fits of the ring of 8-fin units,
model, commit 5825e04), so the target is no longer an open item. Those figures leave under 20% of the bound at tt
and ff, and MIDDLE's cycles set the worst runs (design-failure note on the lock seed tail).

## Ring units

The plan builds each ring transistor of four repeated units. With four, the 0 to 90 degree spacing under mismatch
had a sigma of 2.04 ps at ss and one seed of 30 read 5.21 ps (phase bench). Runs with the offsets on one group of
devices at a time showed the cross-coupling inverters giving more of that sigma than the main ones, so both are
now eight units at the same total fins, which brings the sigma to 1.68 ps and the worst seed to 3.40 ps (phase
bench at ss, schematic). The ring's band, load and power stay, since the fins do not change, and the ring holds
524 transistors (with its 108 in kit bit buffers and the 16 bank leakers), so the loop deck holds 903. That gain came
from a bench that drew the same 20 mV on every transistor instance. Mismatch follows area, and with each offset
drawn at 56.6 mV over the root of the transistor's fins, at least 20 mV, the same ring reads a sigma of 2.08 ps and
a worst seed of 4.38 ps, over the specification's 4 ps (phase bench at ss, schematic, commit 201d3c2).

Under that rule a unit of 5 fins draws more offset than its share of the area. The spread falls as one over the root of the fins, so every
main inverter is now ten units of 8 fins (80) and every cross-coupling inverter sixteen (128), twice the fins of
before, and each phase buffer unit is 6n/8p fins. An 8-fin unit draws exactly the 20 mV floor, so it gives that
area in the fewest instances, and ngspice's time goes with the instances. The banks double with the ring, so the
band and the fine step hold their places: the coarse unit, both bridges and the middle and fine units about
twice, and every switch at twice its fins to keep its RC. The leakers stay at one fin. The ring holds 684
transistors (416 in its main and cross-coupling units) and the loop deck 1063.

The doubled ring runs slightly faster at the loaded end of the band, because the estimated wire loads did not
double. The coarse unit is therefore 4.36 fF, 0.55% over twice the old one, and the middle span 2% larger, so
that the band ends and the coarse overlaps keep their margins (design-failure note on the doubled ring's band
end). The dco bench on commit 5825e04 (schematic) reads these figures.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency | at most 2.3 GHz | 1.366 GHz | 0.913 GHz | 2.098 GHz |
| highest frequency | at least 3.7 GHz | 5.632 GHz | 4.130 GHz | 7.595 GHz |
| smallest coarse overlap | at least 0 | 25.5 MHz | 17.6 MHz | 36.7 MHz |
| smallest middle overlap near 3.5 GHz | at least 0 | 6.1 MHz | 9.9 MHz | 2.7 MHz |
| average fine step near 3.5 GHz | at most 500 kHz | 196 kHz | 279 kHz | 126 kHz |

The middle overlap at ff is 0.4 MHz under the 3.1 MHz of the ring before. It is read at the step from middle 56
to 57, which moves the least bit alone, while every other middle overflow of that run reads 3.76 MHz or more, and
the run before the larger middle span read 3.43 MHz. That is within the megahertz by which an overlap moves with
the place of its row in the transient.

On the same commit the model bench at ss reads a jitter of 2.11 ps (model, against 2.86 ps on the ring before), a
lock time of 2.88 us, a bandwidth of 3.67 to 4.63 MHz and a peaking of 1.34 dB, and the fine bits reach their
switches 54 ps after the logic's edge. The loop bench at tt holds lock and reads 4.88 mW (against 2.50 mW), a
reference spur of -80.8 dBc and a model agreement of 2.9% (schematic). The phase bench at ss under the per-fin rule
(commit 5825e04 with the bench of 201d3c2, schematic) reads a worst seed of 2.46 ps, a sigma of 1.11 ps (ring
1.10, buffers 0.66) and a zero-offset error of 0.09 ps, so the row is met with 1.54 ps to spare.

## Fingers

Each ring inverter and phase buffer stage is now one device of 8-fin fingers (main `nf=10`, cross-coupling
`nf=16`, buffers `nf=4` of 6n/8p fins) in place of as many unit instances, as the plan's revision asks. The fins
and every figure stay (note on the ring as fingers), the ring holds 300 transistors and the loop deck 607, and the
dco and loop benches take about half and three fifths of their CPU. The phase bench's mismatch copy writes each
finger as a transistor of its own, so it still draws on 875 transistors.

## Planted faults

A fault reruns its row's bench at every corner. The ring fault (a regular-threshold pull-up in the main inverter)
stays on lock_time, since the specification asks one circuit fault to move a row of the model, and every model
row comes from the model bench, so each CI run pays that bench three times more (the CPU table in doc/cpu.md). The
wire-load fault is caught by a check of the project's own, `make wire-check`, which reads the block netlists and
needs no simulation: every inner net of a subcircuit must carry exactly one estimated wire load of at least
0.15 fF times wscale, and every wire load must sit on a net that a device uses. Its slip is a wire-load line in the
divider copied with its neighbour's net, so one net carries two estimates and the next none. Its effect on the
divider's rows was not simulated. The second circuit fault, div_stack_order, is aimed at
div_count, whose div bench takes 149 to 160 CPU s a corner (CI run of dcfc76d): the last divider cell's swallow-flop pull-down is drawn
with its gate nets swapped, the m device next to qx, so that charge sharing fires q with no clock edge while s2 is
low, and the divider miscounts N = 10 and 11 at every corner. The short free-running ring bench that the plan named
for it was not built, since the div bench already shows the slip in a few CPU minutes. Each fault is a slip that a
designer could make, and no block is weakened so that it is caught.

## The logic's timing

The plan gave the logic one reference period for every step, with the TDC word read on the falling edge. At the
stock flow's slow corner MIDDLE and NORM needed about twice that and TRACK's filter more than the half period
(design-failure note on the logic's timing at the slow corner). TRACK keeps its latency: its filter works out its
next state for each of the nine error values ahead of the word. MIDDLE now reads the word a cycle later, which
lengthens calibration, and NORM's arithmetic runs over four registered cycles (logic's user guide, TDC decode,
MIDDLE and NORM). The plan's MIDDLE counts (two tries of at most 256 cycles) and NORM's limit (384) stand.

## CPU and time-outs

The plan sizes CI by its wall time on eight cores. Hosts here differ by 1.8 times in speed, and a machine may have
two cores, so every bench's time-out is at least 3.5 times its CPU a corner over its whole process tree in CI,
which is twice that CPU on the slowest host on record. signoff starts a bench run on every core and gives each one
thread, so each bench runs its ngspice parts one after another under signoff and side by side only when run alone:
more runs than cores cost CPU as well as time (the dco bench at tt took 637 CPU s with twenty runs on eight cores,
405 s in the next CI run). The loop bench searches its TDC flips to 1/4 ps instead of 1/16 ps, because its own deck's
2 ps step moves the flips by tenths of a picosecond, and the flip search runs again only the runs whose flops had not
resolved. Each bench prints its CPU over its process tree (cpu_tree_s) and its wall time (wall_s), and doc/cpu.md
keeps them with the whole CI runs that measured the cut.

## Bank node bias

The plan holds the bridged middle and fine nodes with 1 MOhm resistors, which the kit does not have. Each of
those nodes now carries an off one-fin nmos_rvt to ground, whose leakage sets the node's DC level near the bottom
of its swing.

The plan gave the flow bench up to 10 minutes. In the CI run of dcfc76d it took 2517 CPU s over its tree, 1868 s of
them in detailed routing, for 13767 cells at 30% utilisation, and on one thread (CI run of 88977c8) it took 1964 s of wall time. Since
signoff starts the faults' reruns only after every bench, and the flow starts about ten minutes into the sign-off,
one thread would put CI over its 45 minutes on eight cores; the flow bench therefore takes every core, and its
figures are the same on one, two and eight threads (doc/cpu.md, the flow and the fourth fault).
