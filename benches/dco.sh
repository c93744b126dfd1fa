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
# STEPS is steps a cycle, or a step in seconds given as "=S"; SETTLE is in cycles.
# A code set measured again in a later stage replaces the earlier row, so that each overflow is taken
# from rows of one transient and one time step.
measure() {
  local stage=$1 periods=$2 steps=$3 settle=$4 step=
  shift 4
  if [[ $steps == =* ]]; then step=${steps#=}; steps=50; fi
  DCO_CODES_PERIODS=$periods DCO_CODES_STEPS=$steps DCO_CODES_STEP=$step DCO_CODES_SETTLE=$settle \
    bash "$codes_script" "$WORK/$stage.txt" "$@"
  awk '{ key = $1 " " $2 " " $3; if (!(key in row)) order[++n] = key; row[key] = $0 }
       END { for (i = 1; i <= n; i++) print row[order[i]] }' "$table" "$WORK/$stage.txt" >"$table.new"
  mv "$table.new" "$table"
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

# Run the fast half of the coarse bank
# One measured cycle a row is enough here: the overlaps are several percent of the frequency.
lasma_log "coarse codes 0 to 31"
unset DCO_CODES_FIT
measure coarse_fast 1 50 0.5 $(coarse_rows 0 31)
DCO_CODES_FIT=$(fit_rows "$WORK/coarse_fast.txt" "$WORK/dco_coarse_fast.est") \
  || lasma_fail "cannot fit the period model to $WORK/coarse_fast.txt"
export DCO_CODES_FIT
lasma_log "period model k, d = $DCO_CODES_FIT"

# Run the slow half
# It measures (31,63,63) again, so the overflow from 31 to 32 is read at one time step.
lasma_log "coarse codes 32 to 63"
measure coarse_slow 1 50 0.5 31 63 63 $(coarse_rows 32 63)

# Pick the coarse code nearest the target
coarse=$("$ROOT/build/bin/lasma_meas" nearest --table "$table" --target "$target" --bank coarse | awk '$1 == "code" { print $3 }')
[[ $coarse =~ ^[0-9]+$ ]] || lasma_fail "lasma_meas nearest gave no coarse code"
lasma_log "coarse code nearest 3.5 GHz: $coarse"

# Run every middle overflow at that coarse code
# The middle overlaps are a few megahertz, so these rows take 100 steps a cycle. The small switches of
# these banks settle within a quarter cycle, where the coarse bank's largest take half.
lasma_log "middle codes at coarse $coarse"
rows=()
for m in $(seq 0 63); do
  if [ $((m % 2)) -eq 0 ]; then rows+=("$coarse" "$m" 0 "$coarse" "$m" 63); else rows+=("$coarse" "$m" 63 "$coarse" "$m" 0); fi
done
measure middle 1 100 0.25 "${rows[@]}"
middle_step=$(awk '{ print $2 }' "$WORK/dco_middle.step")

# Run the fine curve at the middle code nearest the target
# Three cycles a row at the middle run's step replace that run's rows 0 and 63 of this middle code and of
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

# Compute the figures
# signoff names each figure after the bench, so they print without the dco prefix.
"$ROOT/build/bin/lasma_meas" dco --table "$table" --target "$target" >"$WORK/dco_figures.txt" \
  || lasma_fail "lasma_meas dco could not read $table"
cpu=$(cat "$WORK"/dco_coarse_fast.cpu "$WORK"/dco_coarse_slow.cpu "$WORK"/dco_middle.cpu "$WORK"/dco_fine.cpu | awk '{ s += $1 } END { printf "%.1f", s }')
for name in fmin_ghz fmax_ghz coarse_overlap_mhz middle_overlap_mhz fine_step_khz coarse_near middle_near; do
  echo "$name = $(lasma_get "$WORK/dco_figures.txt" "$name")"
done
echo "cpu_s = $cpu"
