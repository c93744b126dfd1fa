#!/usr/bin/env bash
# DCO capacitance law
# usage: dco_law.sh fit OUT_FILE         measure code sets over the coarse range and write the law's "name value" lines
#        dco_law.sh near OUT_FILE HZ     measure code sets about a frequency and write the law fitted to them
#        dco_law.sh codes LAW_FILE HZ    print the law's codes nearest a frequency, as "name = value" lines
# Header, netlist and run folder as for benches/dco_codes.sh.
set -euo pipefail
source "$(dirname "$0")/common.sh"

usage="usage: dco_law.sh fit OUT_FILE | dco_law.sh near OUT_FILE TARGET_HZ | dco_law.sh codes LAW_FILE TARGET_HZ"
case "${1:-}" in
  codes)
    law=${2:?$usage}
    target=${3:?$usage}
    meas=$(cd "$(dirname "$0")/../.." && pwd)/build/bin/lasma_meas
    [ -x "$meas" ] || lasma_fail "missing $meas (run make tools first)"
    "$meas" dcolaw --fit "$law" --target "$target" || lasma_fail "no codes for $target Hz from the law in $law"
    exit 0
    ;;
  fit) out=${2:?$usage} ;;
  near)
    out=${2:?$usage}
    target=${3:?$usage}
    ;;
  *) lasma_fail "$usage" ;;
esac
lasma_setup
export LASMA_WORK=$WORK
banks=$ROOT/spice/lasma_dco_banks.inc

# Fit the law to the measured code sets of a table
# usage: fit_table TABLE
fit_table() {
  "$MEAS" dcolaw --table "$1" --banks "$banks" --cscale "$(lasma_param cscale)" \
    --wscale "$(lasma_param wscale)" >"$WORK/law_fit.txt" || lasma_fail "the law fit failed on $1"
  awk '$2 == "=" && NF == 3 { print $1, $3 }' "$WORK/law_fit.txt" >"$out"
  lasma_log "law: $(tr '\n' ' ' <"$WORK/law_fit.txt" | sed 's/ = /=/g')"
}

# Fit the law about one frequency
# The ring's own constants place the coarse code nearest the target, with nothing run. One transistor run then
# measures that code and its two neighbours at middle and fine 32, and the middle and fine ends at the code, at
# the step of the fastest of them. The two constants of the law are fitted to those seven sets alone, so the codes
# and gains taken from it hold where the run measured them.
# usage: near_sets COARSE; measures the sets about COARSE, fits the law and leaves the law's pick in $picked
near_sets() {
  local coarse=$1 low high status
  "$MEAS" lawsets --coarse "$coarse" >"$WORK/law_sets.txt" || lasma_fail "no code sets about coarse $coarse"
  low=$(lasma_get "$WORK/law_sets.txt" low)
  high=$(lasma_get "$WORK/law_sets.txt" high)
  near_codes=("$low" 32 32 "$coarse" 32 32 "$high" 32 32 "$coarse" 32 0 "$coarse" 32 63 "$coarse" 0 32 "$coarse" 63 32)
  lasma_log "code sets about coarse $coarse for $target Hz"

  # Measure, once more with longer holds when a hold was short of cycles
  status=0
  DCO_CODES_RETRY=1 DCO_CODES_PERIODS=${DCO_LAW_PERIODS:-2} \
    bash "$ROOT/benches/dco_codes.sh" "$WORK/law_near.txt" "${near_codes[@]}" || status=$?
  if [ "$status" -eq 3 ]; then
    lasma_log "a hold was short of cycles; running the code sets again with margin 1.6"
    status=0
    DCO_CODES_PERIODS=${DCO_LAW_PERIODS:-2} DCO_CODES_MARGIN=1.6 \
      bash "$ROOT/benches/dco_codes.sh" "$WORK/law_near.txt" "${near_codes[@]}" || status=$?
  fi
  [ "$status" -eq 0 ] || lasma_fail "the code sets about coarse $coarse failed (exit $status)"
  fit_table "$WORK/law_near.txt"

  # Check that the law's codes lie among the measured ones
  picked=$("$MEAS" dcolaw --fit "$out" --target "$target" | awk '$1 == "coarse" { print $3 }')
  [[ $picked =~ ^[0-9]+$ ]] || lasma_fail "the law fitted about coarse $coarse gives no coarse code for $target Hz"
  "$MEAS" lawsets --coarse "$coarse" --pick "$picked" >"$WORK/law_sets.txt" \
    || lasma_fail "cannot judge coarse $picked against the sets about coarse $coarse"
  [ "$(lasma_get "$WORK/law_sets.txt" in_sets)" = 1 ]
}

if [ "$1" = near ]; then
  estimate=()
  for coarse in $(seq 0 63); do estimate+=("$coarse" 0 0 "$coarse" 63 63); done
  DCO_CODES_PLAN=1 bash "$ROOT/benches/dco_codes.sh" "$WORK/law_estimate.txt" "${estimate[@]}"
  awk '{ printf "%d %d %d %.6f\n", $1, $2, $3, 1 / $5 }' "$WORK/dco_law_estimate.est" >"$WORK/law_estimate.table"
  coarse=$("$MEAS" nearest --table "$WORK/law_estimate.table" --target "$target" --bank coarse | awk '$1 == "code" { print $3 }')
  [[ $coarse =~ ^[0-9]+$ ]] || lasma_fail "no coarse code for $target Hz from the ring's constants in $WORK/law_estimate.table"

  # Measure about the law's own pick once more when it lies outside the sets
  # The ring's constants follow the process alone, so away from a corner's temperature and supply (a crossing) the
  # estimate can sit several coarse codes off. The second fit must then hold its pick among its own sets.
  near_sets "$coarse" && exit 0
  first=$coarse
  lasma_log "the law fitted about coarse $first puts $target Hz at coarse $picked; measuring about coarse $picked"
  near_sets "$picked" \
    || lasma_fail "the law fitted about coarse $first, then about its pick, puts $target Hz at coarse $picked, outside the measured codes"
  exit 0
fi

# Measure code sets over the coarse range, and the middle and fine ends near 3 GHz
# Two periods a hold are enough for a noiseless ring; the first half cycle after each change is skipped.
sweep=()
for coarse in 0 12 24 36 48 63; do sweep+=("$coarse" 32 32); done
ends=(17 0 32 17 63 32 17 32 0 17 32 63)
codes=("${sweep[@]}" "${ends[@]}")

# Probe the fastest code set
# dco_codes.sh sizes its holds from this design's ring constants at the corner, with a 12% margin, and a changed
# device (a slip in the ring, say) can slow the ring by a third or more. One code set held at twice its estimate
# gives the ring's period there. Within 6% of the estimate the law's run keeps the constants' holds; beyond it the
# constants' k is scaled by the probe, and the run takes holds of the fitted margin (8%), so a slow ring needs no
# second run. The probe takes 25 steps a cycle of twice the estimated period, a step of 50 a cycle of the estimate.
DCO_CODES_PERIODS=1 DCO_CODES_MARGIN=2 DCO_CODES_STEPS=25 bash "$ROOT/benches/dco_codes.sh" "$WORK/law_probe.txt" 0 32 32
"$MEAS" lawprobe --estimate "$WORK/dco_law_probe.est" --probe "$WORK/law_probe.txt" \
  --constants "$WORK/dco_law_probe.constants" >"$WORK/law_probe_scale.txt" \
  || lasma_fail "no period from the law's probe in $WORK/law_probe.txt"
ratio=$(lasma_get "$WORK/law_probe_scale.txt" ratio)
fit=
if [ "$(lasma_get "$WORK/law_probe_scale.txt" scaled)" = 1 ]; then
  fit="$(lasma_get "$WORK/law_probe_scale.txt" k_ps_per_ff) $(lasma_get "$WORK/law_probe_scale.txt" d_ff)"
  lasma_log "the ring runs at $ratio times its estimated period at codes 0 32 32; holds sized from k, d = $fit"
else
  lasma_log "the ring runs at $ratio times its estimated period at codes 0 32 32; holds from the ring constants"
fi

# Run the code sets in three parts, side by side where the thread budget allows, all at the step that the whole list
# would take in one (the plan run measures nothing), so each part's rows have the precision of one run over the
# list: the coarse sweep in two parts of about equal length, and the middle and fine ends at coarse 17. Each part
# starts from its own start-up, so no set is read right after the jump from coarse 63 to 17, which a half-cycle
# settle read 0.9% slow at ss (a run of the three sets 63 32 32, 17 0 32, 17 0 32 read 2.171 and then 2.191 GHz; six
# cycles' settle, 2.190 and 2.191). A ring whose shape differs from the estimate by more than the margin still
# leaves a hold short; that part is then made again at the same step, with holds of 1.6 times the estimate.
DCO_CODES_PLAN=1 DCO_CODES_PERIODS=${DCO_LAW_PERIODS:-2} DCO_CODES_FIT=$fit \
  bash "$ROOT/benches/dco_codes.sh" "$WORK/law_codes.txt" "${codes[@]}"
step=$(awk '$1 == "step" { print $2 }' "$WORK/dco_law_codes.step")
[ -n "$step" ] || lasma_fail "no step in $WORK/dco_law_codes.step"
"$MEAS" lawparts --rows "$WORK/dco_law_codes.rows" --sweep $((${#sweep[@]} / 3)) >"$WORK/law_parts.txt" \
  || lasma_fail "cannot split the code sets of $WORK/dco_law_codes.rows in three parts"
mapfile -t part_codes < <(awk '$1 == "part" && $2 == "=" { $1 = $2 = ""; sub(/^ +/, ""); print }' "$WORK/law_parts.txt")
[ "${#part_codes[@]}" -eq 3 ] || lasma_fail "no three parts in $WORK/law_parts.txt"

# usage: law_part INDEX CODES...; leaves law_part_INDEX.txt
law_part() {
  local index=$1 status=0
  shift
  DCO_CODES_RETRY=1 DCO_CODES_PERIODS=${DCO_LAW_PERIODS:-2} DCO_CODES_FIT=$fit DCO_CODES_STEP=$step \
    bash "$ROOT/benches/dco_codes.sh" "$WORK/law_part_$index.txt" "$@" || status=$?
  if [ "$status" -eq 3 ]; then
    lasma_log "part $index: a hold was short of cycles; running it again with margin 1.6 at step $step s"
    status=0
    DCO_CODES_PERIODS=${DCO_LAW_PERIODS:-2} DCO_CODES_FIT=$fit DCO_CODES_MARGIN=1.6 DCO_CODES_STEP=$step \
      bash "$ROOT/benches/dco_codes.sh" "$WORK/law_part_$index.txt" "$@" || status=$?
  fi
  [ "$status" -eq 0 ] || lasma_fail "part $index of the law's code sets failed (exit $status)"
}
trap lasma_kill_jobs EXIT
jobs=$(lasma_jobs 3)
lasma_log "law code sets in ${#part_codes[@]} parts at step $step s, $jobs at a time"
for index in "${!part_codes[@]}"; do
  # shellcheck disable=SC2086 # a part's codes are words
  lasma_pool_start "$jobs" "a part of the law's code sets" law_part "$((index + 1))" ${part_codes[index]}
done
lasma_pool_wait "a part of the law's code sets"
trap - EXIT
: >"$WORK/law_codes.txt"
for index in "${!part_codes[@]}"; do cat "$WORK/law_part_$((index + 1)).txt" >>"$WORK/law_codes.txt"; done
[ "$(wc -l <"$WORK/law_codes.txt")" -eq $((${#codes[@]} / 3)) ] \
  || lasma_fail "the law's parts gave $(wc -l <"$WORK/law_codes.txt") rows for $((${#codes[@]} / 3)) code sets"

# Fit the law
fit_table "$WORK/law_codes.txt"
