# lasma_meas

lasma_meas turns simulator output into the figures that the LASMA benches report. It reads ngspice `wrdata` files and DCO sweep tables, finds threshold crossings and prints each figure on its own line as `name = value`. Every bench computes its figures with it, so a bench script holds no arithmetic of its own.

You build it with `make meas`, which writes `build/bin/lasma_meas` from the C++17 sources in this folder. It needs no library beyond the standard one. `lasma_meas help` lists the subcommands and their options.

## Waveform files

Write the waveform from the ngspice control block with both variables set, so that the file has one time column and a header line of names:

```
set wr_singlescale
set wr_vecnames
wrdata run.wave v(xdut.p0) v(ref) -i(vdda)
```

You select a signal by its exact column name as ngspice writes it, for example `v(xdut.p0)`, `p0` or `-i(vdda)`. The first column is always time, which must increase from row to row. Blank lines are skipped. Every other line must hold exactly one number per header name, and a NaN or infinity counts as garbled.

Note that ngspice reads `wrdata f i(v1) -i(v1)` as the single expression `i(v1) - i(v1)` and writes its name with a space in the header, so the header then has more names than the rows have numbers and lasma_meas refuses the file. To avoid this, name such an expression with `let idd = -i(v1)` and write `idd`.

A crossing is found by linear interpolation between the two samples on either side of the threshold given with `--vth` (volts, no default). A sample exactly at the threshold counts as high, so rising and falling crossings always alternate. `--from` and `--to` select a window in seconds, which defaults to the whole file and must lie inside the file's time span.

## Exit status

| Status | Meaning | Standard output |
|---|---|---|
| 0 | the measurement completed | the figures |
| 1 | an input is missing, garbled (an unparsed line, a NaN, a missing column, time not increasing) or too short for the measurement | nothing |
| 2 | the command line is wrong (unknown subcommand or option, a required option missing, a value that is not a number) | nothing |

The reason is always printed on standard error. A subcommand builds all its figures before it prints any, so a failure never leaves a partial set behind.

## Subcommands

| Subcommand | Arguments | Prints |
|---|---|---|
| edges | `--wave F --signal S --vth V [--fall] [--from T0] [--to T1]` | one crossing time (s) a line, rising unless `--fall` |
| freq | `--wave F --signal S --vth V [--from T0] [--to T1]` | `freq_hz` |
| windows | `--wave F --signal S --vth V --schedule F` | one line `label... freq_hz` for each schedule line |
| delay | `--wave F --from-signal A --to-signal B --vth V [--from-fall] [--to-fall] [--from T0] [--to T1]` | `delay_s`, `delay_min_s`, `delay_max_s`, `delay_count` |
| spacing | `--wave F --from-signal A --to-signal B --vth V [--from T0] [--to T1]` | `period_ps`, `spacing_ps`, `spacing_min_ps`, `spacing_max_ps`, `error_ps`, `abs_error_ps`, `spacing_count` |
| duty | `--wave F --signal S --vth V [--from T0] [--to T1]` | `duty_pct`, `duty_cycles` |
| power | `--wave F --supply I_NAME:VOLTS [--supply ...] --from T0 --to T1` | `power_mw` |
| dco | `--table F --target HZ [--coarse C] [--partial]` | the DCO figures below |
| nearest | `--table F --target HZ --bank coarse\|middle [--coarse C]` | `code` |
| spur | `--wave F --signal S --vth V --fref HZ --cycles K` | `spur_dbc`, `spur_edges` |
| lock | `--wave F --dco S --ref S --fb S --q q0,..,q7 --vth V --n N --step-sign +1\|-1` | `locked`, `count_ok`, `range_ok`, `shrink_ok`, `cycles`, `e_first_ps`, `e_last_ps` |
| settle | `--wave F --ref S --fb S --q q0,..,q7 --vth V --n N --fref HZ --cycles K` | `locked`, `freq_error_pct`, `out_of_range`, `dco_freq_hz` |
| dcolaw | `--table F --banks F --cscale C --wscale W`, or `--fit F --target HZ`, or `--fit F --codes C,M,F` | the DCO law's keys (`dco_k_ps_per_ff`, `dco_d_ff`, the bank values, `dco_fit_points`, `dco_residual_pct`); with `--target`, the codes nearest it with `freq_hz` and the gain of each bank a code; with `--codes`, the same figures at the given codes |
| lockpoint | `--check F` or `--fine F --freq-hz HZ --hz-per-fine G`, with `--target HZ --window LOW:HIGH [--hz-per-middle G]` | `fine`, `freq_hz`, `hz_per_fine`, `lock_fine`, `lock_code`, `lock_fraction_lsb`, `in_window`, and with the middle gain `middle_step` and `next_fine` |
| logiclog | `--log F --coarse C --middle M` | `logged_cycles`, `cycles_out_of_track`, `coarse_changes`, `middle_changes` |
| locklog | `--log F --start-ps T0 --period-ps P --cycles K --window W` | `lock_rises`, `lock_rise_cycle`, `lock_rise_ns`, `window_cycles`, `window_lock_low`, `window_out_of_track`, `lock_held` |
| pulse | `--wave F --signal S --vth V --level high\|low --n N --fclk HZ [--from T0] [--to T1]` | `pulse_ok`, `pulse_count`, `pulse_min_cycles`, `pulse_max_cycles`, `rest_min_cycles`, `rest_max_cycles` |
| requirement | `--tables F[,F2,..] --late S [--tolerance S] [--slacks S[,S2,..]]` | `need_s`, and with the slacks `margin_s` |
| lawprobe | `--estimate F --probe F --constants F [--tolerance R]` | `ratio`, `scaled`, `k_ps_per_ff`, `d_ff` |
| lawsets | `--coarse C [--pick P]` | `low`, `high`, `lowest`, `highest`, and with the pick `in_sets` |
| lawparts | `--rows F --sweep K` | three lines `part = c m f ...` |
| tdcschedule | `--flip-first-ps F0 --flip-last-ps F7 --tap-min-ps T --tap-max-ps T --period-ps P --shift-ps S --gap-ps G --first-ps T0 --out F` | `stops`, `periods`; the schedule in `--out` |
| sweepparts | `--schedule F --parts K --period-ps T --out-prefix P` | `part_K_edges` and `part_K_first_period` for each part, and a schedule file for each |
| gains | `--hz-per-fine G --freq-hz HZ --tap-ps T --period-ps P` | `plant_units_per_code`, `kp`, `ki`, `kp_small`, `ki_small` |
| ringestimate | `--codes F --banks F --cscale C --wscale W --k K_PS_PER_FF --d D_FF` | one line `coarse middle fine node_ff period_s` for each code set |
| codeholds | `--estimate F --periods N --margin M --steps S --settle CYCLES [--hold S]` | one line `start_s stop_s period_s` for each code set, then `step S` |
| holdwindows | `--edges F --rows F --periods N --settle CYCLES --out F` | `windows`, `short_holds`, and for the first short hold `short_coarse`, `short_middle`, `short_fine`; the schedule in `--out` |
| finespan | `--table F --step-fine F --minimum R [--repeat F] [--check F]` | the fine-span figures below |
| isf | `--wave F --signal S[,S2,..] --vth V --kicks F --out F [--from T0] [--to T1] [--settle CYCLES] [--max-gap CYCLES]` | `isf_kicks`, `isf_freq_hz`, `isf_residual_ps`, `isf_gap_cycles`, `isf_rms_rad_per_c`, `isf_dc_rad_per_c`, and the ISF table in `--out` |
| cycle | `--wave F --signal S --vth V --columns A,B,.. --points N [--before T]` | the named columns at N points evenly over the last whole cycle, one line a point |
| ringnoise | `--isf F --spectra F` with `--groups G1,G2,..` or `--every-column [--by-instance]`, `--nodes N [--offset HZ] [--band F0:F1] [--harmonic-groups G,.. \| --harmonic-rise R] [--carrier HZ] [--total COLUMN [--faint-share S]] [--drop-silent]` | `dco_white_dbc_hz`, `dco_flicker_corner_hz`, `noise_points`, `node_white_a2_per_hz`, `node_flicker_corner_hz`, `noise_harmonics` with harmonic columns, and each group's `G_white_share_pct` and `G_flicker_share_pct` with the figures below |
| noisegroups | `--raw F --out F [--sources F] [--instance X]` | `groups`, `devices`, `parts`, `parts_named_twice`, `own_lines_left_out`, `largest_total_error`; the groups' and the devices' tables |
| edgenoise | `--stages F [--fit-to HZ]` | `jitter_ps` and each stage's share |
| mismatch | `--per-fin-mv MV --floor-mv MV` with `--fins N`, `--netlist F --out F`, or `--listings F,.. [--zero F] [--repeat F] [--group PATTERN]` | `sigma_mv`; `devices`, `parameter_devices` and the copy in `--out`; or the draw check's figures below |

## Definitions

### Frequency, delay and duty

`freq_hz` is (n-1)/(t_last - t_first) over the n rising crossings in the window, and at least three crossings are needed. `edges` needs at least one crossing in the window.

A schedule for `windows` holds one window a line as `t_start t_stop label...`, where the label is one or more words. Lines starting with `#` are comments. Each window is measured as `freq` measures it, the lines are printed in schedule order, and a window with fewer than three crossings fails the whole command.

For `delay`, every crossing of A in the window is paired with the next crossing of B at or after it, which may lie past the window. `delay_s` is the mean of those times, and `delay_count` is the number of pairs. A crossing of A with no crossing of B after it in the file is not paired, and at least one pair is needed.

For `spacing`, the period T is taken from the rising crossings of A in the window, as `freq` takes it, and B's rising crossings in the window must give a period within 1% of it. Every rising crossing of A in the window is paired with the rising crossing of B that lies within half a period of it, before or after, which may lie past the window. `spacing_ps` is the mean of the signed times from A to B, so B leading A reads negative, and `spacing_min_ps` and `spacing_max_ps` are the least and the greatest of them. `error_ps` is `spacing_ps` less T/4 and `abs_error_ps` its magnitude, which for A at 0 degrees and B at 90 degrees is the phase spacing error. `spacing_count` is the number of pairs, and at least one is needed. Phases in the wrong order read near -T/4, an error of about -T/2.

`duty_pct` is the high time over the period summed over whole cycles, from a rising crossing to the next one, with both in the window. `duty_cycles` is the number of whole cycles, and at least one is needed.

### Power

`power_mw` is the time average over the window of the sum of VOLTS times the column's value, integrated by the trapezoid rule between the samples, with the samples at the window's ends interpolated. The column's value is taken as the current drawn, sign and all. ngspice counts a voltage source's current as positive when it flows into the source at its positive terminal, so a supply that feeds the circuit reads negative and you pass the column `-i(vdda)` for a source named `vdda`. `I_NAME` is split from `VOLTS` at the last colon.

### DCO table

The table has one row per measured code, `coarse middle fine freq_hz`, with codes 0 to 63 and the frequency in hertz. A first line of exactly those four names is taken as a header, and lines starting with `#` are comments. A row with another number of fields, a code outside 0 to 63, a frequency that is not positive or a code given twice fails the command. A larger code means more capacitance and a lower frequency in every bank. f(c,m,f) below is the frequency of the row with those codes.

| Figure | Definition | Rows needed |
|---|---|---|
| `fmin_ghz` | f(63,63,63) | 1 |
| `fmax_ghz` | f(0,0,0) | 1 |
| `coarse_overlap_mhz` | the least of f(c+1,0,0) - f(c,63,63) over c = 0 to 62, negative for a gap | 128 |
| `coarse_near` | the coarse code C whose span midpoint (f(C,0,0) + f(C,63,63))/2 is nearest the target | 128 |
| `middle_overlap_mhz` | the least of f(C,m+1,0) - f(C,m,63) over m = 0 to 62 | 128 at C |
| `middle_near` | the middle code M whose midpoint (f(C,M,0) + f(C,M,63))/2 is nearest the target | 128 at C |
| `fine_step_khz` | (f(C,M,0) - f(C,M,63))/63 | 2 |

C is `coarse_near` unless you give `--coarse C`. A tie between two codes goes to the lower code. When a figure's rows are missing the command fails, unless you give `--partial`, which prints every figure that the rows allow and names the others on standard error, so that you can check a staged sweep. With `--partial` and no figure at all, it still fails.

`nearest --bank coarse` prints `coarse_near` as `code`. `nearest --bank middle` prints `middle_near` at `--coarse C`, or at `coarse_near` when no coarse code is given.

### Reference spur

`spur` takes the rising crossings of the whole file. Their mean rate fs is (n-1)/(t_last - t_first), and the last M = round(K·fs/fref) crossings are used, where K is `--cycles`. The file must hold at least M + 1 crossings, which is K whole reference periods of edges. The edge times t_k are fitted with t_k = a + b·k by least squares, and x_k is the residual. With f0 = 1/b, the phase is φ_k = 2π·f0·x_k and the amplitude at the reference is

A = (2/M)·|Σ φ_k·exp(-j2π·fref·t_k)|.

The sideband of this narrow-band phase modulation is `spur_dbc` = 20·log10(A/2). Removing the fit takes out the window's mean frequency, so a pure frequency offset or the slow part of a phase step does not read as a spur. `spur_edges` is M. A result below -300 dBc, which only a noiseless synthetic edge train reaches, is printed as -300.

| Edge train at 3.0 GHz, K = 8, fref = 250 MHz | spur_dbc |
|---|---|
| 2 ps peak sinusoidal edge shift at 250 MHz | -34.5 |
| 4 ps peak sinusoidal edge shift at 250 MHz | -28.5 |
| frequency offset of 0.1% only | below -100 |

### Lock (transistor loop run)

`lock` judges a run that starts in lock with a phase step. It prints `locked = 1` when all three parts hold.

| Part | Holds when |
|---|---|
| `count_ok` | exactly N rising crossings of the DCO signal fall between every two consecutive rising crossings of ref, from the first ref crossing on (each period taken as [t_i, t_i+1)) |
| `range_ok` | the TDC word, sampled at every falling crossing of ref after the first, is in range (q0 = 1 and q7 = 0) |
| `shrink_ok` | step_sign·(e_first - e_last) > 0, and e_last lies closer than e_first to the mean of the last three errors |

The phase error e_k is each rising crossing of fb minus the rising crossing of ref before it. A feedback edge before the first reference edge, or more than the longest reference period after the last one, gets no error. At least two ref periods, two falling crossings of ref and four errors are needed. `cycles` is the number of reference periods counted. A q column reads 1 when its value at the sampling time, interpolated, is at or above the threshold.

### Settle (settling run)

`settle` looks at the last K reference periods, from the rising crossing of ref K periods before the last one to the last one. The DCO's mean frequency `dco_freq_hz` is N times the rate of the fb rising crossings in that window, measured as `freq` does, and `freq_error_pct` is its signed error from N·fref in percent. `out_of_range` counts the TDC words, sampled at the falling crossings of ref in the window, that are not in range. `locked = 1` when |freq_error_pct| ≤ 0.1 and out_of_range = 0. The file must hold at least K + 1 rising crossings of ref.

### Lock point (lockpoint)

`lockpoint` places the fine code at which the DCO reaches `--target`, from a frequency measured at one fine code and the fine gain about it. You give the three numbers with `--fine`, `--freq-hz` and `--hz-per-fine`, or the table of a code check with `--check`. That table holds three rows `coarse middle fine freq_hz` on one coarse and middle code, with the fine codes low, centre and high in that order (the low and centre codes may be equal at the bank's end). The centre row gives the frequency and code, and the end rows give the gain as (f_high − f_low)/(fine_high − fine_low).

| Figure | Definition |
|---|---|
| `lock_fine` | fine + (target − freq_hz)/hz_per_fine, a real code |
| `lock_code`, `lock_fraction_lsb` | the whole code below `lock_fine` and the rest in 1/4096 code, printed only for a lock point from 0 up to 63 |
| `in_window` | 1 when LOW ≤ `lock_fine` ≤ HIGH |
| `middle_step` | 0 in the window, otherwise +1 or −1, the middle step that moves the lock point towards the window |
| `next_fine` | the lock point after that step, rounded and held to 0 to 63, or `fine` in the window |

One middle step moves the lock point by hz_per_middle/hz_per_fine fine codes, so the step's sign follows the signs of both gains. A middle step that moves the lock point by more than the window's width could jump over it, and the command then fails. A zero gain, a table of another shape, rows on two middle codes or fine codes out of order fail too.

### Logic log (logiclog)

`logiclog` reads the cycle log that the co-simulated logic writes (lasma_logic_log.txt, twelve columns a line as benches/cosim/README.md lists them, `#` lines skipped). `logged_cycles` counts the lines and `cycles_out_of_track` those whose state is not TRACK (4). `coarse_changes` and `middle_changes` count the lines whose code differs from the line before, the first line compared with the preset codes `--coarse` and `--middle`. A line of another length, a word that is not 8 bits, a code out of range, time that does not increase or a log with no line fails the command.

### Lock flag over a window (locklog)

`locklog` reads the same cycle log and numbers each line by its reference edge, k = (time_ps − T0)/P rounded, where T0 is the first reference edge of the run and P its period. A line more than a quarter period from an edge, a cycle skipped or repeated, a log that does not end at cycle K or starts after the window, and every fault that `logiclog` refuses, fail the command. The window is the last W cycles, K − W + 1 to K.

| Figure | Definition |
|---|---|
| `lock_rises` | the lines where the lock flag is 1 and the line before has it 0 (or there is none) |
| `lock_rise_cycle`, `lock_rise_ns` | the cycle of the rise that holds to the log's end, and its time_ps less T0 in ns; −1 when the flag is 0 on the last line |
| `window_cycles` | W |
| `window_lock_low` | the window's lines with the flag 0 |
| `window_out_of_track` | the window's lines whose state is not TRACK (4) |
| `lock_held` | 1 when both counts are 0 |

### Divider pulses (pulse)

`pulse` pairs every crossing into the pulse (falling for `--level low`, rising for `high`) in the window with the next crossing out of it, and every crossing out of it with the next one into it, as `delay` pairs them, and gives the widths in periods of `--fclk`. `pulse_ok` is 1 when every pulse lies between 0.7 and 1.3 periods and every rest between N − 1.3 and N − 0.7, so the signal is a one-period pulse every N periods. A signal that makes no pulse in the window reads `pulse_ok = 0` and `pulse_count = 0`, since a stuck divider is a failed count and not an unreadable run.

### Setup and hold requirements (requirement)

Each table is one sweep of a flop's data edge against its clock, loosest first, as `offset_s clk_q_s` lines, with `none` for a run that gave no output edge. An edge later than `--late` counts as none. A sweep's requirement is the offset of the last point, in the file's order, before the first one whose clock to q is none or differs from the first point's by more than `--tolerance` (1 ps unless given), so a point that passes again after a failure does not count. `need_s` is the largest requirement of the tables. With `--slacks`, one slack a table in the same order, `margin_s` is the least of each slack less its own table's requirement. A sweep that fails at its first point, an empty table or a line of another shape fails the command.

### DCO law's probe and code sets (lawprobe, lawsets, lawparts)

`lawprobe` compares the period that a probe run measured at one code set, `coarse middle fine freq_hz` in `--probe`, with the period that the ring constants estimated there, the fifth column of the one row of `--estimate` (as dco_codes.sh writes its `.est` file). `ratio` is the measured period over the estimate, at six significant digits. When it lies outside 1 ± `--tolerance` (0.06 unless given), `scaled` is 1 and `k_ps_per_ff` is k of `--constants` (a line `k_ps_per_ff d_ff`) times `ratio`. Otherwise `k_ps_per_ff` is k. `d_ff` is always the file's d. Both print at six significant digits, as dco_codes.sh takes them. Codes that differ between the two files, more than one row or a frequency that is not positive fail the command.

`lawsets` gives the coarse codes measured about a coarse code C: `low` = C − 1 and `high` = C + 1, or at the bank's ends C + 2 for `low` at 0 and C − 2 for `high` at 63. `lowest` and `highest` bound the three codes, and with `--pick`, `in_sets` is 1 when the pick lies between them, ends included.

`lawparts` reads the `.rows` file of a plan run of dco_codes.sh (eight columns, the hold's start and stop in the sixth and seventh). The first K rows are the coarse sweep. They go to the first part until the holds before a row add up to half the sweep's hold time, and the rest to the second, the first row always in the first part. The rows after the sweep make the third part. A second part left empty, because the sweep's last row holds more than half its time, fails the command.

### Ring period estimate and holds (ringestimate, codeholds)

`ringestimate` estimates the ring's period at each code set of `--codes` (`coarse middle fine` lines) as k·(d + C), with C the load in fF at the ring's node. A bank cell of unit capacitance w (2^i times the bank's unit for bit i) and n switch fins has a bottom-plate capacitance b = 0.15 + 0.0113·n and presents c = cscale·(w + √(w² + 4wb))/2 when on, and c·b′/(c + b′) with b′ = 0.15·wscale + 0.0113·n when off. The switch fins are 2, 2, 4, 8, 16 and 32 in the middle and fine banks and 8 to 256 in the coarse bank. The fine node holds 0.15·wscale, 4·cb2·cscale and its bank, the middle node 0.15·wscale, 0.3·cb1·cscale, its bank and the fine node through cb2·cscale in series, and the ring's node 0.15·wscale, the coarse bank and the middle node through cb1·cscale in series. The bank values come from the `.param` lines of `--banks` in fF (a trailing `f` is dropped), and each of cu_coarse, cb1, cu_middle, cb2 and cu_fine is needed. The load prints at four decimals and the period in seconds at seven digits.

`codeholds` lays the holds of a code sweep end to end from an estimate file as `ringestimate` writes it. The first hold starts after six cycles of the first code set and 0.5 ns, and each hold lasts its estimated period times (`--settle` + 0.5 + `--periods`) times `--margin`. With `--hold S` above zero every hold lasts S and the first starts at zero. The last line is the time step that gives the shortest period `--steps` steps a cycle less the margin, its period over margin and steps.

### Windows of whole cycles (holdwindows)

`holdwindows` places a measuring window in each hold of a code sweep. The edges file holds the probe's crossings, one time a line, as `edges` prints them, two a cycle of the ring, and the rows file is the sweep's `.rows` file from dco_codes.sh. A hold's window opens at the first crossing at or after its start plus `--settle` times its estimated period (the eighth column), and closes 2·N crossings later, N being `--periods`, so it spans N whole cycles. A hold whose closing crossing is missing or lies after its stop is short. Each window is written to `--out` as `t_start t_stop coarse middle fine`, 1 ps wider than its crossings on either side, for `windows`. The schedule is written only when no hold is short, and `short_holds` counts the short ones. A period count that is not a whole number of half cycles, crossing times that do not increase or a row of another shape fail the command.

### TDC sweep schedule (tdcschedule)

`tdcschedule` places the stop edges of the TDC's sweep over one reference period. Targets, offsets of the stop from the start edge, lie 0.8 of the smallest tap apart from two largest taps before the first flip F0 to two after the last flip F7, and from four largest taps before P/2 + F0 to four after P/2 + F7, where the falling start edge crosses the line. Every 100 ps from −200 ps up to P − 200 ps, a target is added where neither span lies. Each target is less the shift S (the mean of the pin offset less the nominal one) and rounded to 0.001 ps. The targets are taken in rising order, period after period, and each gets the stop time T0 + k·P + target in the first period k where that falls at least `--gap-ps` after the stop placed before it, the first stop at 100 ps or later. The file holds `period target_ps time_ps` lines in time order, `stops` counts them and `periods` is the last line's period plus one. A tap that is not positive, flips out of order or more than 100000 targets fail the command.

### Sweep in parts (sweepparts)

`sweepparts` reads `period target_ps time_ps` lines, with periods counted from 0, and splits them into K parts of whole periods: a line of period k, with P periods in all (the largest k plus one), goes to part floor(k·K/P) + 1. Each part's periods and times are moved back by its first period, so the times stay the same within a period, and the part is written to `PREFIX` followed by the part's number and `.schedule`, target unchanged and time at three decimals. A part with no line, a period that is not a whole number from 0 or a line of another shape fails the command, and then nothing is written.

### Filter gains (gains)

One fine code moves the feedback edge by P·|G|/HZ a reference cycle, and one TDC tap T is two error units, so the plant is `plant_units_per_code` = (P·|G|/HZ)/(T/2) error units a code a cycle. The large-error gains are `kp` = α/plant and `ki` = α²/(4ζ²)/plant with α = 0.09 and ζ = 1.2, and `kp_small` and `ki_small` are half of them. A zero fine gain, or a frequency, tap or period that is not positive, fails the command.

### Ring noise (ringnoise)

The spectra file lists one bias point a line as `phase_cycles spectrum_file`, with at least 16 points over the cycle. Each spectrum file is an ngspice `wrdata` file of the node's noise current density (A²/Hz, written with `sqrnoise` set) against frequency, one column for each independent source. The columns are those named in `--groups`, or with `--every-column`, which needs `--total`, every column of the first file but its frequency and the total. The ISF file holds `phase_cycles isf_rad_per_c` lines, as `isf` writes it, and h is that ISF interpolated at each bias point.

A column is fitted by default as S(f) = white + flicker/f over `--band` (the whole sweep without it). Its white part goes through h² and its flicker part through the mean of h·√flicker over the cycle, and the sums over the columns, times `--nodes`, give L(`--offset`) as `dco_white_dbc_hz` and the corner as `dco_flicker_corner_hz`. This holds for a source that is white up to the carrier's harmonics, as a driver's channel noise is. Since flicker goes through the ISF's mean before the columns add, a column must hold one source or sources that share a bias waveform. The pull-down and pull-up of one inverter summed in one column would cancel in that mean.

A column read at the carrier's harmonics is right for noise that reaches the node through a capacitor and so rises with frequency: a current at k times the carrier `--carrier` moves the phase through the ISF's k-th Fourier coefficient. The columns named in `--harmonic-groups` are read so, or with `--harmonic-rise R` (which needs `--band`) each column whose density, averaged over the cycle, rises more than R times from a tenth of the band's top to its top. For each k from 1 to K, the column's density is interpolated at k·carrier on log scales at every bias point, and the squared magnitude of the k-th coefficient of h·√S over the cycle counts twice, once for each sideband. Its density at the offset goes through the coefficient at k = 0. K, printed as `noise_harmonics`, is the largest harmonic below the Nyquist limit of both the ISF's phases and the bias points. The harmonics above K take the column's highest density above (K + ½)·carrier, which bounds them from above because the command refuses a sweep that ends below (K + ½)·carrier or whose density still rises by more than a quarter over its last decade. With `--total`, a column whose density at the sweep's end is below `--faint-share` of the total there (a millionth unless given) is exempt from that refusal, and is bounded by its highest density in the sweep. A harmonic column adds no flicker. For white noise the reading equals the fit's.

With `--total COLUMN`, the columns must sum to that column (for example ngspice's `onoise_spectrum`) within 1e-4 of it at every frequency of every file, so that a device left out, or counted twice, fails the command. With `--drop-silent`, a column that is zero at every frequency of every bias point is left out, since a fit needs a positive density.

`node_white_a2_per_hz` is the cycle's mean of the columns' white densities, where a harmonic column counts as the white density that gives its phase noise through the whole ISF. `G_white_share_pct` and `G_flicker_share_pct` are each column's part of the white and flicker phase noise, in percent. With `--by-instance` they are summed over the columns named `G` or `G.` followed by anything, so that `xb3.nn` and `xb3.np` report as `xb3`.

| Figure | Meaning |
|---|---|
| `G_silent` | 1 for a column or instance whose every column was left out by `--drop-silent`; it has no shares |
| `G_sources`, `G_silent_sources` | with `--by-instance`, the instance's columns read and left out |
| `G_top_decade_rise` | with `--harmonic-rise`, the rise over the band's top decade, the largest of the instance's columns |
| `G_at_harmonics` | with `--harmonic-rise`, the columns read at the carrier's harmonics |

### Noise groups (noisegroups)

`noisegroups` reads the spectral plot of one ngspice `.noise` run, written whole by `write` after `setplot` of that plot, as a raw file (binary or ASCII, real). The plot holds `frequency`, `inoise_spectrum`, `onoise_spectrum` and, for each noisy device, its own line `onoise_DEVICE` and its parts `onoise_DEVICE_PART` (`_1overf`, `_id`, `_rd`, `_thermal` and others). Any other vector fails the command.

A vector is a device's own line when another vector's name is its name, an underscore and more. Own lines are left out and every other vector is a part, summed into its device. With the kit's OSDI devices ngspice gives some parts one name twice, and a reference by name in ngspice reaches one of the two, so both copies are read by their place in the file. A device outside `--instance` fails the command.

The device's path is its name less its letter prefix (`n.` in `n.xdco.xb3.nn`) and less the instance, `xb3.nn`, and its group is the first part of that path, `xb3`, the first-level instance inside `--instance`. `--out` gets a `wrdata` table of the groups' densities and `onoise_spectrum` as `total`, and `--sources` one of every device's density, with the path as its column name, for `ringnoise --every-column --by-instance`.

| Figure | Meaning |
|---|---|
| `groups`, `devices`, `parts` | groups, devices and part vectors summed |
| `parts_named_twice` | part names that the file gives more than once |
| `own_lines_left_out` | devices' own lines |
| `largest_total_error` | the largest relative difference between the groups' sum and `onoise_spectrum` over the sweep |

### Threshold offsets by fins (mismatch)

A transistor of n fins draws a threshold offset (BSIM-CMG's `delvtrand`) of sigma = max(`--per-fin-mv`/√n, `--floor-mv`). Mismatch follows a device's area, so a device cut into units at the same fins keeps the sigma of its fin-weighted mean offset, while every transistor still draws at least the floor. With `--fins N` the command prints that sigma as `sigma_mv`. A flat sigma for every instance is `--per-fin-mv 0` with the floor.

With `--netlist`, the command copies a netlist into `--out` and adds `+ delvtrand={agauss(0,mismatch_sigma(NFIN),1)}` after every transistor line, where NFIN is the line's nfin, a positive number or the expression inside its braces, such as `nf` in a subcircuit with a parameter nf. A transistor with fingers (`nf=K` on its line) becomes K transistors of one finger each, named after it with `_f0` to `_fK-1`, so that every finger draws its own offset as a unit instance would. The copy starts with the rule as the ngspice function `mismatch_sigma`, scaled by a parameter `mismatch_scale` that the deck must set (1 for a mismatch sample, 0 for the zero-offset one). It prints `devices`, the transistor lines, `parameter_devices`, those whose nfin is an expression, `finger_devices`, those with fingers, and `finger_transistors`, the transistors written for them. A transistor line with no nfin, nfin given twice, an nfin that is neither a positive number nor a braced expression, fingers that are not a whole number from 1 to 1024, no BSIM-CMG model (`nmos...` or `pmos...`) as its sixth word, a multiplier `m=` on a transistor or on a subcircuit instance, an offset already drawn, a `.include` or `.lib` line, or no transistor at all fails the command. The subcircuit parameter nf of a bank cell sets its switch's fins, not fingers, and is left as it is.

With `--listings`, the command reads ngspice logs that hold the deck's expanded listing (`listing expand` in the control block), one log a mismatch sample. Every transistor of the listing must carry a positive nfin and a numeric `delvtrand`, and every log must list the same transistors with the same fins. Each draw is divided by its own transistor's sigma, and the command fails unless these normalised draws have an rms of 1 within four standard errors, 4/√(2n) for n draws, for the transistors of each fin count and for all of them together. It also fails when a draw is zero or equals any other draw, when the `--zero` log has any offset other than zero, and when the `--repeat` log, a second parse of the first sample's seed, draws anything other than what the first log drew.

| Figure | Meaning |
|---|---|
| `samples`, `devices`, `draws` | logs in `--listings`, transistors in each, and draws checked |
| `sigma_min_mv`, `sigma_max_mv` | the least and the greatest sigma that a transistor draws |
| `drawn_rms_ratio` | rms of all the normalised draws |
| `fin_counts` | distinct fin counts, and `rms_ratio_N_fins` for each |
| `group_devices`, `group_fins`, `group_sigma_mv` | with `--group`, the transistors whose names (lowercase, as ngspice lists them) match the shell pattern, their fins, and the rule's sigma of their fin-weighted mean offset, √(Σ(n·sigma)²)/Σn |

### Fine span (finespan)

The table holds rows `coarse middle fine freq_hz` of one coarse code, as the DCO table does, for a run of middle codes from its lowest to its highest, each at fine 0, fine 63 and the `--step-fine` code. The span at m is f(m, 0) - f(m, 63), the middle step from m to m + 1 is f(m, F) - f(m + 1, F) at F = `--step-fine`, and each must be positive. Each span is divided by the step on either side, and `ratio_min` is the smallest of these ratios, at the first code in the table's order on a tie. `--repeat` names rows read again, each of which the table must hold, and `--check` a table of the same coarse code at a finer step, whose run of middle codes must include the step of `ratio_min`. A missing row, two coarse codes, a code set given twice or a row of other than four fields fails the command.

| Figure | Meaning |
|---|---|
| `span_min_mhz`, `span_max_mhz`, `middle_step_min_mhz`, `middle_step_max_mhz` | the least and greatest span and middle step |
| `ratio_of_means` | the mean span over the mean middle step |
| `ratio_min`, `ratio_min_middle`, `ratio_min_towards` | the smallest ratio, its middle code m and the neighbour of its step |
| `codes_below_minimum` | middle codes with a ratio under `--minimum` on either side |
| `repeat_rows`, `repeat_change_mhz` | rows read again and their largest change |
| `check_codes`, `check_span_change_mhz`, `check_step_change_mhz`, `check_ratio_change` | middle codes of `--check` and the largest change of a span, a step and a ratio at the codes of both |
| `check_ratio_at_min` | the ratio of `--check` at the step of `ratio_min` |
| `scatter_steps` | the largest repeat, span or step change over the smallest middle step |

## Tests

`tests/suite_meas.sh` builds the program and the case generator `tests/cases/meas/generate_cases.cpp`, which writes synthetic waveforms and tables into `build/meas/cases` on every run. Those files are never committed. Their edges are linear ramps with a sample at each ramp's ends, so every crossing time is known exactly. The model bench's cases come from `tests/cases/meas/model/make_cases.sh`, and `noisegroups` reads the ASCII raw files in `tests/cases/meas/noisegroups` (named `.noiseplot`, since the repository ignores `.raw`), a plot whose groups are known, and broken copies that the suite makes of it. `tests/suite_noise.sh` runs ngspice with the kit's models on a small deck of known noise and groups it as the model bench does. `mismatch` reads `tests/cases/meas/mismatch/units.sp`, an inverter of four units, one of eight and one of four fingers at the same fins and a cell whose fins an instance sets, and runs ngspice with the kit's models on decks around it for the draw check's cases, so the suite needs ngspice and the kit. The suite prints one `PASS` or `FAIL` line a case and exits non-zero on any failure. `tests/suite_finespan.sh` runs `finespan` on the tables in `tests/cases/meas/finespan`.
