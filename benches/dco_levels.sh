#!/usr/bin/env bash
# LASMA DCO bank node levels and drift
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST as for benches/dco_codes.sh (LASMA_WORK optional).
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup
export LASMA_WORK=$WORK
target=3.0e9
hold=150e-9
windows=15
nodes="mid0:xdco.xk0.mid fine0:xdco.xk0.fine mid180:xdco.xk180.mid fine180:xdco.xk180.fine"
name=dco_levels_codes

# Fit the corner's DCO law and take its coarse code
lasma_log "fitting the DCO law"
bash "$ROOT/benches/lib/dco_law.sh" fit "$WORK/law.txt"
bash "$ROOT/benches/lib/dco_law.sh" codes "$WORK/law.txt" "$target" >"$WORK/target_codes.txt"
coarse=$(lasma_get "$WORK/target_codes.txt" coarse)
fine_step=$(lasma_get "$WORK/target_codes.txt" hz_per_fine)
lasma_log "law: coarse code $coarse for $target Hz, fine step $fine_step Hz"

# Write the level measures
# Bank k0 hangs on p0, which starts low, and k180 on p180, which starts high, so their nodes start from opposite
# ends of their swing. Every node's mean is taken over the same 10 ns windows as the frequency.
awk -v hold="$hold" -v n="$windows" -v nodes="$nodes" '
  BEGIN {
    count = split(nodes, list, " ")
    for (w = 0; w < 2 * n; w++) for (i = 1; i <= count; i++) {
      split(list[i], pair, ":")
      printf "meas tran %s_%02d avg v(%s) from=%.6e to=%.6e\n", pair[1], w + 1, pair[2], w * hold / n, (w + 1) * hold / n
    }
  }' >"$WORK/levels.control"

# Run the middle code across its major carry
lasma_log "codes $coarse 31 32 for ${hold}s, then $coarse 32 32 for ${hold}s"
DCO_CODES_HOLD=$hold DCO_CODES_EXTRA=$WORK/levels.control \
  bash "$ROOT/benches/dco_codes.sh" "$WORK/levels_codes.txt" "$coarse" 31 32 "$coarse" 32 32
step=$(awk '$1 == "step" { print $2 }' "$WORK/$name.step")
cpu=$(cat "$WORK/$name.cpu")
wave=$WORK/$name.txt

# Check every level measure
# A measure that fails prints no line, and one whose window fell outside the run prints the times it used instead.
awk -v step="$step" '
  NR == FNR { sub(/^from=/, "", $6); sub(/^to=/, "", $7); from[$3] = $6; to[$3] = $7; order[++n] = $3; next }
  ($1 in from) && $2 == "=" && $4 == "from=" && $6 == "to=" {
    if (($5 - from[$1]) ^ 2 > step ^ 2 || ($7 - to[$1]) ^ 2 > step ^ 2) { print "window moved: " $0 > "/dev/stderr"; exit 1 }
    value[$1] = $3; seen[$1]++
  }
  END {
    for (i = 1; i <= n; i++) {
      if (seen[order[i]] != 1) { print "measure " order[i] " printed " seen[order[i]] + 0 " times" > "/dev/stderr"; exit 1 }
      print order[i], value[order[i]]
    }
  }' "$WORK/levels.control" "$WORK/$name.log" >"$WORK/levels.txt" \
  || lasma_fail "the level measures in $WORK/$name.log are incomplete"

# Measure the frequency in 10 ns windows
half=$(awk -v v="$(lasma_param vdda)" 'BEGIN { printf "%.6g", v / 2 }')
awk -v hold="$hold" -v n="$windows" 'BEGIN {
    for (w = 0; w < 2 * n; w++) printf "%.6e %.6e %02d %s\n", w * hold / n, (w + 1) * hold / n, w + 1, w < n ? "start" : "step"
  }' >"$WORK/windows.schedule"
"$MEAS" windows --wave "$wave" --signal probe --vth "$half" --schedule "$WORK/windows.schedule" >"$WORK/windows.rate" \
  || lasma_fail "lasma_meas could not measure the windows of $wave"

# Measure each hold's halves after its first window
# A drift below the 10 ns windows' scatter shows between these, whose mid-points lie 70 ns apart.
awk -v hold="$hold" -v n="$windows" 'BEGIN {
    first = hold / n; middle = (first + hold) / 2
    printf "%.6e %.6e start_early\n%.6e %.6e start_late\n", first, middle, middle, hold
    printf "%.6e %.6e step_early\n%.6e %.6e step_late\n", hold + first, hold + middle, hold + middle, 2 * hold
  }' >"$WORK/halves.schedule"
"$MEAS" windows --wave "$wave" --signal probe --vth "$half" --schedule "$WORK/halves.schedule" >"$WORK/halves.rate" \
  || lasma_fail "lasma_meas could not measure the halves of $wave"

# Measure two-cycle windows about the step
# They run from ten cycles before the step to thirty after it, at the period of the last window before it.
period=$(awk -v n="$windows" '$1 + 0 == n { printf "%.6e\n", 2 / $3 }' "$WORK/windows.rate")
[ -n "$period" ] || lasma_fail "no frequency in the last window before the step in $WORK/windows.rate"
awk -v t0="$hold" -v period="$period" 'BEGIN {
    for (c = -10; c < 30; c += 2) printf "%.6e %.6e %d\n", t0 + c * period, t0 + (c + 2) * period, c
  }' >"$WORK/cycles.schedule"
"$MEAS" windows --wave "$wave" --signal probe --vth "$half" --schedule "$WORK/cycles.schedule" >"$WORK/cycles.rate" \
  || lasma_fail "lasma_meas could not measure the two-cycle windows of $wave"

# Print the window table
# The probe |p0 - p180| runs at twice the ring's frequency.
echo "window  hold   from_ns  to_ns  freq_mhz     mid0_mv  fine0_mv  mid180_mv  fine180_mv"
awk 'FILENAME == ARGV[1] { level[$1] = $2; next }
  FILENAME == ARGV[2] { from[$3] = $1; to[$3] = $2; next }
  {
    w = $1
    printf "%6s  %-5s  %7.1f  %5.1f  %11.4f  %7.1f  %8.1f  %9.1f  %10.1f\n", w, $2, from[w] * 1e9, to[w] * 1e9, $3 / 2e6, \
      level["mid0_" w] * 1e3, level["fine0_" w] * 1e3, level["mid180_" w] * 1e3, level["fine180_" w] * 1e3
  }' "$WORK/levels.txt" "$WORK/windows.schedule" "$WORK/windows.rate"
echo

# Print the cycles about the step against the second window after it
settled=$(awk -v n="$windows" '$1 + 0 == n + 2 { print $3 / 2 }' "$WORK/windows.rate")
echo "cycle  freq_mhz     from_settled_khz"
awk -v settled="$settled" '{ printf "%5d  %11.4f  %16.1f\n", $1, $2 / 2e6, ($2 / 2 - settled) / 1e3 }' "$WORK/cycles.rate"
echo

# Print the figures
# The drifts leave out each hold's first window, which holds the ring's start from its kick, or the code change.
# The cycles of the change carry a phase kick of up to about a picosecond, whose sign depends on where in the cycle
# the bits switch, and which reads as a frequency offset of a few hundred kilohertz over one 10 ns window.
awk -v n="$windows" -v coarse="$coarse" -v fine_step="$fine_step" -v step="$step" -v cpu="$cpu" -v period="$period" \
  -v total="$(lasma_cpu_total)" '
  FILENAME == ARGV[1] { level[$1] = $2; next }
  FILENAME == ARGV[2] { f[$1 + 0] = $3 / 2; next }
  { half[$1] = $2 / 2 }
  END {
    last = 2 * n
    size = fine_step < 0 ? -fine_step : fine_step
    printf "coarse_code = %d\nfine_step_hz = %.6g\nstep_ps = %.4f\nsteps_per_cycle = %.1f\ncpu_s = %s\ncpu_total_s = %s\n", \
      coarse, fine_step, step * 1e12, period / step, cpu, total
    printf "freq_start_early_hz = %.6e\nfreq_start_late_hz = %.6e\n", half["start_early"], half["start_late"]
    printf "drift_start_hz = %.6g\ndrift_start_fine_steps = %.3f\n", half["start_late"] - half["start_early"], \
      (half["start_late"] - half["start_early"]) / size
    printf "freq_step_early_hz = %.6e\nfreq_step_late_hz = %.6e\n", half["step_early"], half["step_late"]
    printf "drift_step_hz = %.6g\ndrift_step_fine_steps = %.3f\n", half["step_late"] - half["step_early"], \
      (half["step_late"] - half["step_early"]) / size
    printf "middle_step_hz = %.6g\ncarry_window_excess_hz = %.6g\n", half["step_early"] - half["start_late"], f[n + 1] - f[n + 2]
    split("mid0 fine0 mid180 fine180", nodes, " ")
    for (i = 1; i <= 4; i++) {
      printf "%s_start_first_mv = %.2f\n%s_start_last_mv = %.2f\n", nodes[i], level[sprintf("%s_%02d", nodes[i], 1)] * 1e3, \
        nodes[i], level[sprintf("%s_%02d", nodes[i], n)] * 1e3
      printf "%s_step_first_mv = %.2f\n%s_step_last_mv = %.2f\n", nodes[i], level[sprintf("%s_%02d", nodes[i], n + 1)] * 1e3, \
        nodes[i], level[sprintf("%s_%02d", nodes[i], last)] * 1e3
    }
  }' "$WORK/levels.txt" "$WORK/windows.rate" "$WORK/halves.rate"
lasma_log "done, ngspice ${cpu}s"
