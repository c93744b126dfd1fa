#!/usr/bin/env bash
# DCO capacitance law
# usage: dco_law.sh fit OUT_FILE         measure code sets over the coarse range and write the law's "name value" lines
#        dco_law.sh codes LAW_FILE HZ    print the law's codes nearest a frequency, as "name = value" lines
# Header, netlist and run folder as for benches/dco_codes.sh.
set -euo pipefail
source "$(dirname "$0")/common.sh"

usage="usage: dco_law.sh fit OUT_FILE | dco_law.sh codes LAW_FILE TARGET_HZ"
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
  *) lasma_fail "$usage" ;;
esac
lasma_setup
export LASMA_WORK=$WORK
banks=$ROOT/spice/lasma_dco_banks.inc

# Measure code sets over the coarse range, and the middle and fine ends near 3 GHz
# Two periods a hold are enough for a noiseless ring; the first half cycle after each change is skipped.
codes=()
for coarse in 0 12 24 36 48 63; do codes+=("$coarse" 32 32); done
codes+=(17 0 32 17 63 32 17 32 0 17 32 63)
# The holds are sized from this design's ring constants at the corner; a ring slower than those by more than their
# 12% margin (a changed device, say) leaves a hold short of cycles, and the run is made again with longer holds.
status=0
DCO_CODES_RETRY=1 DCO_CODES_PERIODS=${DCO_LAW_PERIODS:-2} bash "$ROOT/benches/dco_codes.sh" "$WORK/law_codes.txt" \
  "${codes[@]}" || status=$?
if [ "$status" -eq 3 ]; then
  # The first run's step already gives the fastest code set its steps a cycle, and a slower ring only more, so the
  # second run keeps it and lengthens the holds alone, to 1.6 times the estimate (a period up to about 60% longer).
  step=$(awk '$1 == "step" { print $2 }' "$WORK/dco_law_codes.step")
  [ -n "$step" ] || lasma_fail "no step in $WORK/dco_law_codes.step"
  lasma_log "a hold was short of cycles: the ring is slower than its estimate; running the code sets again with margin 1.6 at step $step s"
  status=0
  DCO_CODES_PERIODS=${DCO_LAW_PERIODS:-2} DCO_CODES_MARGIN=1.6 DCO_CODES_STEP=$step \
    bash "$ROOT/benches/dco_codes.sh" "$WORK/law_codes.txt" "${codes[@]}" || status=$?
fi
[ "$status" -eq 0 ] || lasma_fail "the code sets for the law failed (exit $status)"

# Fit the law
"$MEAS" dcolaw --table "$WORK/law_codes.txt" --banks "$banks" --cscale "$(lasma_param cscale)" \
  --wscale "$(lasma_param wscale)" >"$WORK/law_fit.txt" || lasma_fail "the law fit failed on $WORK/law_codes.txt"
awk '$2 == "=" && NF == 3 { print $1, $3 }' "$WORK/law_fit.txt" >"$out"
lasma_log "law: $(tr '\n' ' ' <"$WORK/law_fit.txt" | sed 's/ = /=/g')"
