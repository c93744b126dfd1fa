#!/usr/bin/env bash
# LASMA fine span at every middle code
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST as for benches/dco_codes.sh (LASMA_WORK optional).
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup
periods=${FINE_SPAN_PERIODS:-12}
steps=${FINE_SPAN_STEPS:-100}
transistors=300
minimum=3
trap lasma_kill_jobs EXIT

# Pick the coarse code as the dco bench does
lasma_log "coarse code nearest 3.5 GHz from the dco bench's coarse runs"
LASMA_WORK=$WORK/coarse DCO_COARSE_ONLY=1 bash "$ROOT/benches/dco.sh" >"$WORK/coarse.txt" \
  || lasma_fail "the dco bench's coarse runs failed; logs in $WORK/coarse"
coarse=$(lasma_get "$WORK/coarse.txt" coarse_near)
DCO_CODES_FIT="$(lasma_get "$WORK/coarse.txt" fit_k_ps_per_ff) $(lasma_get "$WORK/coarse.txt" fit_d_ff)"
export DCO_CODES_FIT
lasma_log "coarse code $coarse, period model k, d = $DCO_CODES_FIT"

# List middle codes LOW to HIGH at fine 0 and 63
# The order alternates so that every change moves one bank alone.
middle_rows() {
  local m
  for m in $(seq "$1" "$2"); do
    if [ $((m % 2)) -eq 0 ]; then echo "$coarse $m 0 $coarse $m 63"; else echo "$coarse $m 63 $coarse $m 0"; fi
  done
}

# Measure code sets at one step
# usage: measure NAME STEP_S c m f ...; writes NAME.txt
# The first code set is held once more ahead of the list, and that reading is dropped: the bank nodes' levels
# still drift after the start, which read the first hold up to 90 kHz slow at ss.
measure() {
  local name=$1 step=$2
  shift 2
  DCO_CODES_PERIODS=$periods DCO_CODES_SETTLE=1 DCO_CODES_STEP=$step \
    bash "$ROOT/benches/dco_codes.sh" "$WORK/$name.raw" "$1" "$2" "$3" "$@"
  sed 1d "$WORK/$name.raw" >"$WORK/$name.txt"
}

# Size the runs
# The whole list's layout gives the step, so both parts and their shared rows read at one step.
DCO_CODES_PLAN=1 DCO_CODES_PERIODS=$periods DCO_CODES_SETTLE=1 DCO_CODES_STEPS=$steps \
  bash "$ROOT/benches/dco_codes.sh" "$WORK/plan.txt" $(middle_rows 0 63)
step=$(awk '$1 == "step" { print $2 }' "$WORK/dco_plan.step")
[ -n "$step" ] || lasma_fail "no step in $WORK/dco_plan.step"
lasma_log "$periods periods a code set at ${step}s:" \
  "$(awk -v s="$step" -v n="$transistors" '$1 != "step" { t = $2 } END { printf "%.0f steps, about %.0f s of CPU at 50 us a transistor a step", t / s, t / s * n * 50e-6 }' "$WORK/dco_plan.holds")"

# Run middle codes 0 to 33 and 30 to 63 side by side
# The second part reads codes 30 to 33 again in a transient of its own, which shows the readings' scatter.
jobs=$(lasma_jobs 2)
lasma_pool_start "$jobs" "a fine-span run" measure low "$step" $(middle_rows 0 33)
lasma_pool_start "$jobs" "a fine-span run" measure high "$step" $(middle_rows 30 63)
lasma_pool_wait "a fine-span run"
{ cat "$WORK/low.txt"; awk '$2 >= 34' "$WORK/high.txt"; } >"$WORK/table.txt"
awk '$2 <= 33' "$WORK/high.txt" >"$WORK/repeat.txt"
"$MEAS" finespan --table "$WORK/table.txt" --step-fine 0 --minimum "$minimum" --repeat "$WORK/repeat.txt" \
  >"$WORK/figures.txt" || lasma_fail "lasma_meas finespan could not read $WORK/table.txt"
worst=$(lasma_get "$WORK/figures.txt" ratio_min_middle)
lasma_log "smallest ratio $(lasma_get "$WORK/figures.txt" ratio_min) at middle $worst"

# Run the smallest ratio's codes again at half the step
low=$((worst > 0 ? worst - 1 : 0))
high=$((worst < 63 ? worst + 1 : 63))
half=$(awk -v s="$step" 'BEGIN { printf "%.4e", s / 2 }')
lasma_log "middle codes $low to $high at ${half}s"
measure check "$half" $(middle_rows "$low" "$high")
"$MEAS" finespan --table "$WORK/table.txt" --step-fine 0 --minimum "$minimum" --repeat "$WORK/repeat.txt" \
  --check "$WORK/check.txt" >"$WORK/figures.txt" || lasma_fail "lasma_meas finespan could not compare $WORK/check.txt"
trap - EXIT

# Print the figures
echo "step_s = $step"
echo "periods = $periods"
cat "$WORK/figures.txt"
echo "cpu_s = $(lasma_cpu_total)"
lasma_cpu_figures
