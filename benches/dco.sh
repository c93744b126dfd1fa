#!/usr/bin/env bash
# LASMA DCO bands, overflows and fine step
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST as for benches/dco_codes.sh (LASMA_WORK optional).
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup
codes_script=$ROOT/benches/dco_codes.sh
target=3.5e9
table=$WORK/dco_table.txt

# Fit the period model to measured rows
# usage: fit_rows TABLE ESTIMATES -> "k_ps_per_ff d_ff", the least-squares line of period against node load
fit_rows() {
  awk '
    NR == FNR { period[$1 " " $2 " " $3] = 1 / $4; next }
    ($1 " " $2 " " $3) in period {
      x = $4; y = period[$1 " " $2 " " $3] * 1e12
      n++; sx += x; sy += y; sxx += x * x; sxy += x * y
    }
    END {
      if (n < 2 || n * sxx == sx * sx) exit 1
      k = (n * sxy - sx * sy) / (n * sxx - sx * sx)
      printf "%.5f %.5f\n", k, (sy - k * sx) / n / k
    }' "$1" "$2"
}

# Measure a list of code sets
# usage: measure STAGE PERIODS STEPS SETTLE c m f ...
# STEPS is steps a cycle, or a step in seconds given as "=S"; SETTLE is in cycles. The rows go to STAGE.txt.
measure() {
  local stage=$1 periods=$2 steps=$3 settle=$4 step=
  shift 4
  if [[ $steps == =* ]]; then step=${steps#=}; steps=50; fi
  DCO_CODES_PERIODS=$periods DCO_CODES_STEPS=$steps DCO_CODES_STEP=$step DCO_CODES_SETTLE=$settle \
    bash "$codes_script" "$WORK/$stage.txt" "$@"
}

# A run that fails ends the bench, and the exit trap ends the runs still going.
trap lasma_kill_jobs EXIT

# Add stages' rows to the table, in the order given
# A code set measured again in a later stage replaces the earlier row, so that each overflow is taken from rows of
# one transient and one time step.
add_rows() {
  local stage
  for stage in "$@"; do
    awk '{ key = $1 " " $2 " " $3; if (!(key in row)) order[++n] = key; row[key] = $0 }
         END { for (i = 1; i <= n; i++) print row[order[i]] }' "$table" "$WORK/$stage.txt" >"$table.new"
    mv "$table.new" "$table"
  done
}
: >"$table"

# List the coarse overflows
# Each coarse code gets (c,0,0) and (c,63,63); the order alternates so that every other step moves the
# coarse bank alone.
coarse_rows() {
  local c
  for c in $(seq "$1" "$2"); do
    if [ $((c % 2)) -eq 0 ]; then echo "$c 0 0 $c 63 63"; else echo "$c 63 63 $c 0 0"; fi
  done
}

# Run both halves of the coarse bank
# One measured cycle a row is enough here: the overlaps are several percent of the frequency. With no fit yet,
# both halves take their holds and step from the ring constants and their 12% margin. The slow half measures
# (31,63,63) again, so the overflow from 31 to 32 is read in one transient at one time step.
jobs=$(lasma_jobs 4)
lasma_log "coarse codes 0 to 31 and 32 to 63, $jobs runs at a time"
unset DCO_CODES_FIT
lasma_pool_start "$jobs" "a DCO run" measure coarse_fast 1 50 0.5 $(coarse_rows 0 31)
lasma_pool_start "$jobs" "a DCO run" measure coarse_slow 1 50 0.5 31 63 63 $(coarse_rows 32 63)
lasma_pool_wait "a DCO run"
add_rows coarse_fast coarse_slow

# Fit the period model to the fast half
# The fit sizes the holds of the middle and fine runs.
DCO_CODES_FIT=$(fit_rows "$WORK/coarse_fast.txt" "$WORK/dco_coarse_fast.est") \
  || lasma_fail "cannot fit the period model to $WORK/coarse_fast.txt"
export DCO_CODES_FIT
lasma_log "period model k, d = $DCO_CODES_FIT"

# Pick the coarse code nearest the target
coarse=$("$ROOT/build/bin/lasma_meas" nearest --table "$table" --target "$target" --bank coarse | awk '$1 == "code" { print $3 }')
[[ $coarse =~ ^[0-9]+$ ]] || lasma_fail "lasma_meas nearest gave no coarse code"
lasma_log "coarse code nearest 3.5 GHz: $coarse"

# Stop at the coarse pick when asked
# DCO_COARSE_ONLY=1 prints the code and the fitted constants alone, for a bench that measures at that code.
if [ "${DCO_COARSE_ONLY:-0}" = 1 ]; then
  echo "coarse_near = $coarse"
  echo "fit_k_ps_per_ff = ${DCO_CODES_FIT% *}"
  echo "fit_d_ff = ${DCO_CODES_FIT#* }"
  exit 0
fi

# Run every middle overflow at that coarse code
# The middle overlaps are a few megahertz, so these rows take 100 steps a cycle. The small switches of these banks
# settle within a quarter cycle, where the coarse bank's largest take half. Four transients, side by side where the
# thread budget allows, all at the step that the whole list would take in one (the plan run measures nothing). Every
# other change moves the middle bank alone, and a part ends between (m,0) and (m,63) of an even middle code m, so
# each overflow pair (m,63),(m+1,0) lies in one transient.
part_rows=()
part=0
for m in $(seq 0 63); do
  if [ $((m % 2)) -eq 0 ]; then
    part_rows[part]+=" $coarse $m 0"
    case $m in 16 | 32 | 48) part=$((part + 1)) ;; esac
    part_rows[part]+=" $coarse $m 63"
  else
    part_rows[part]+=" $coarse $m 63 $coarse $m 0"
  fi
done
DCO_CODES_PLAN=1 measure middle 1 100 0.25 ${part_rows[*]}
middle_step=$(awk '$1 == "step" { print $2 }' "$WORK/dco_middle.step")
[ -n "$middle_step" ] || lasma_fail "no step in $WORK/dco_middle.step"
lasma_log "middle codes at coarse $coarse, ${#part_rows[@]} parts at step ${middle_step}s"
middle_stages=()
for part in "${!part_rows[@]}"; do
  lasma_pool_start "$jobs" "a DCO run" measure "middle_$((part + 1))" 1 "=$middle_step" 0.25 ${part_rows[part]}
  middle_stages+=("middle_$((part + 1))")
done
lasma_pool_wait "a DCO run"
add_rows "${middle_stages[@]}"

# Run the fine curve at the middle code nearest the target
# Three cycles a row at the middle runs' step replace their rows 0 and 63 of this middle code and of
# its two neighbours, so the nearest middle code is chosen again from rows of equal precision.
middle=$("$ROOT/build/bin/lasma_meas" nearest --table "$table" --target "$target" --bank middle --coarse "$coarse" | awk '$1 == "code" { print $3 }')
[[ $middle =~ ^[0-9]+$ ]] || lasma_fail "lasma_meas nearest gave no middle code"
lasma_log "fine codes at coarse $coarse, middle $middle"
rows=()
for m in $((middle - 1)) $((middle + 1)); do
  if [ "$m" -ge 0 ] && [ "$m" -le 63 ]; then rows+=("$coarse" "$m" 0 "$coarse" "$m" 63); fi
done
for f in 0 16 32 48 63; do rows+=("$coarse" "$middle" "$f"); done
measure fine 3 "=$middle_step" 0.25 "${rows[@]}"
add_rows fine

# Compute the figures
# signoff names each figure after the bench, so they print without the dco prefix.
"$ROOT/build/bin/lasma_meas" dco --table "$table" --target "$target" >"$WORK/dco_figures.txt" \
  || lasma_fail "lasma_meas dco could not read $table"
cpu=$(for stage in coarse_fast coarse_slow "${middle_stages[@]}" fine; do cat "$WORK/dco_$stage.cpu"; done \
  | awk '{ s += $1 } END { printf "%.1f", s }')
for name in fmin_ghz fmax_ghz coarse_overlap_mhz middle_overlap_mhz fine_step_khz coarse_near middle_near; do
  echo "$name = $(lasma_get "$WORK/dco_figures.txt" "$name")"
done
echo "cpu_s = $cpu"
lasma_cpu_figures
