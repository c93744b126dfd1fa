#!/usr/bin/env bash
# DCO codes nearest a target frequency
# usage: dco_search.sh TARGET_HZ OUT_FILE [STEP_S]   (header, netlist and run folder as for benches/dco_codes.sh)
# STEP_S is the time step of the run that will use the codes; the fine codes are measured at it.
set -euo pipefail
source "$(dirname "$0")/common.sh"
lasma_setup
target=${1:?target frequency in Hz}
out=${2:?output file}
step=${3:-}

# Pick from a table the code of one bank nearest a frequency, interpolating between measured codes
# usage: pick COLUMN TABLE [FREQUENCY]   (the target unless given)
pick() {
  awk -v t="${3:-$target}" -v col="$1" '
    { code[NR] = $col; freq[NR] = $4; n = NR }
    END {
      if (n < 2) exit 1
      best = -1
      for (i = 1; i < n; i++) {
        a = freq[i] - t; b = freq[i + 1] - t
        if (a * b <= 0 && freq[i] != freq[i + 1]) {
          best = code[i] + (code[i + 1] - code[i]) * a / (freq[i] - freq[i + 1])
        }
      }
      if (best < 0) {
        for (i = 1; i <= n; i++) if (best < 0 || (freq[i] - t)^2 < d) { d = (freq[i] - t)^2; best = code[i] }
      }
      printf "%d\n", best + 0.5
    }' "$2"
}

# Sweep the coarse bank at mid middle and fine codes
codes=()
for c in $(seq 0 4 60) 63; do codes+=("$c" 32 32); done
bash "$ROOT/benches/dco_codes.sh" "$WORK/search_coarse.txt" "${codes[@]}"
coarse=$(pick 1 "$WORK/search_coarse.txt") || lasma_fail "coarse sweep gave no usable rows"
lasma_log "coarse $coarse"

# Sweep the middle bank around the coarse code
codes=()
for m in $(seq 0 4 60) 63; do codes+=("$coarse" "$m" 32); done
bash "$ROOT/benches/dco_codes.sh" "$WORK/search_middle.txt" "${codes[@]}"
middle=$(pick 2 "$WORK/search_middle.txt") || lasma_fail "middle sweep gave no usable rows"
lasma_log "middle $middle"

# Correct for the run's own time step
# A ring at 50 steps a cycle reads a few tenths of a percent off one at the loop's step, which is many fine
# codes, so the middle code is picked again against a check at the loop's step.
if [ -n "$step" ]; then
  swept=$(awk -v m="$middle" '{ d = $2 - m; d = d < 0 ? -d : d; if (NR == 1 || d < best) { best = d; code = $2 } } END { print code }' "$WORK/search_middle.txt")
  DCO_CODES_STEP=$step bash "$ROOT/benches/dco_codes.sh" "$WORK/search_step.txt" "$coarse" "$swept" 32
  scaled=$(awk -v t="$target" -v m="$swept" 'NR == FNR { if ($2 == m) at_sweep = $4; next } { at_step = $4 }
    END { if (!at_sweep || !at_step) exit 1; printf "%.6f\n", t * at_sweep / at_step }' "$WORK/search_middle.txt" "$WORK/search_step.txt") \
    || lasma_fail "step check gave no usable rows"
  middle=$(pick 2 "$WORK/search_middle.txt" "$scaled") || lasma_fail "middle sweep gave no usable rows"
  lasma_log "middle $middle after the step check"
fi

# Measure the fine gain and pick the fine code
DCO_CODES_STEP=$step bash "$ROOT/benches/dco_codes.sh" "$WORK/search_fine.txt" "$coarse" "$middle" 8 "$coarse" "$middle" 32 "$coarse" "$middle" 56
fine=$(pick 3 "$WORK/search_fine.txt") || lasma_fail "fine sweep gave no usable rows"
[ "$fine" -ge 4 ] && [ "$fine" -le 59 ] || lasma_log "fine code $fine lies near a rail"
gain=$(awk '{ c[NR] = $3; f[NR] = $4 } END { printf "%.6g\n", (f[3] - f[1]) / (c[3] - c[1]) }' "$WORK/search_fine.txt")

# Check the chosen codes
DCO_CODES_STEP=$step bash "$ROOT/benches/dco_codes.sh" "$WORK/search_check.txt" "$coarse" "$middle" "$fine"
freq=$(awk '{ print $4 }' "$WORK/search_check.txt")
slope() {
  awk -v col="$1" -v at="$2" '
    { code[NR] = $col; freq[NR] = $4; n = NR }
    END {
      for (i = 1; i < n; i++) if (code[i] <= at && at <= code[i + 1]) { printf "%.6g\n", (freq[i + 1] - freq[i]) / (code[i + 1] - code[i]); exit }
      printf "%.6g\n", (freq[n] - freq[1]) / (code[n] - code[1])
    }' "$3"
}
coarse_gain=$(slope 1 "$coarse" "$WORK/search_coarse.txt")
middle_gain=$(slope 2 "$middle" "$WORK/search_middle.txt")
cat >"$out" <<RESULT
coarse = $coarse
middle = $middle
fine = $fine
freq_hz = $freq
hz_per_fine = $gain
hz_per_coarse = $coarse_gain
hz_per_middle = $middle_gain
RESULT
lasma_log "codes $coarse $middle $fine give $freq Hz, fine gain $gain Hz a code"
