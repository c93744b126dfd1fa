#!/usr/bin/env bash
# Stand-in for benches/dco_codes.sh
# The ring runs at the frequency of the law in STUB_RING times STUB_RING_SCALE, drifting by STUB_DRIFT a call, and its
# constants estimate the period STUB_ESTIMATE_SCALE times short. A hold is short of cycles below a margin of
# STUB_NEEDS_MARGIN. With STUB_FLIP_FINE=1 the fine bank runs backwards. Every call is logged in stub_calls.txt.
set -euo pipefail
out=$1
shift
work=${SIGNOFF_DIR:-$LASMA_WORK}
meas=$(cd "$(dirname "$0")/.." && pwd)/build/bin/lasma_meas
name=$(basename "$out")
name=dco_${name%.*}

# Settings as the bench reads them
k=1.923 d=42.45 margin=1.12
if [ -n "${DCO_CODES_FIT:-}" ]; then
  read -r k d <<<"$DCO_CODES_FIT"
  margin=1.08
fi
margin=${DCO_CODES_MARGIN:-$margin}
periods=${DCO_CODES_PERIODS:-4}
steps=${DCO_CODES_STEPS:-50}
echo "$k $d" >"$work/$name.constants"
calls=$(grep -c . "$work/stub_calls.txt" 2>/dev/null || true)
scale=$(awk -v s="${STUB_RING_SCALE:-1}" -v d="${STUB_DRIFT:-0}" -v n="$calls" 'BEGIN { printf "%.12g", s * (1 + d * n) }')
echo "$name plan=${DCO_CODES_PLAN:-0} retry=${DCO_CODES_RETRY:-0} margin=$margin fit=${DCO_CODES_FIT:-} step=${DCO_CODES_STEP:-} periods=$periods codes=$*" \
  >>"$work/stub_calls.txt"

# Ring frequency and estimated period of each code set
: >"$work/$name.ring"
: >"$work/$name.est"
while [ $# -ge 3 ]; do
  fine=$3
  [ "${STUB_FLIP_FINE:-0}" != 1 ] || fine=$((63 - $3))
  hz=$("$meas" dcolaw --fit "$STUB_RING" --codes "$1,$2,$fine" | awk '$1 == "freq_hz" { print $3 }')
  read -r ring estimate < <(awk -v hz="$hz" -v s="$scale" -v e="${STUB_ESTIMATE_SCALE:-1}" \
    'BEGIN { printf "%.6f %.6e\n", hz * s, 1 / (hz * e) }')
  echo "$1 $2 $3 $ring" >>"$work/$name.ring"
  echo "$1 $2 $3 0.0000 $estimate" >>"$work/$name.est"
  shift 3
done

# Holds and step as the bench lays them out
awk -v periods="$periods" -v margin="$margin" -v steps="$steps" '
  { t[NR] = $5; if (NR == 1 || $5 < shortest) shortest = $5 }
  END {
    start = 0.5e-9 + 6 * t[1]
    for (i = 1; i <= NR; i++) { hold = t[i] * (1 + periods) * margin; printf "%.6e %.6e %.6e\n", start, start + hold, t[i]; start += hold }
    printf "step %.4e\n", shortest / margin / steps
  }' "$work/$name.est" >"$work/$name.holds"
echo "step ${DCO_CODES_STEP:-$(awk '$1 == "step" { print $2 }' "$work/$name.holds")}" >"$work/$name.step"
paste -d ' ' "$work/$name.est" <(grep -v '^step' "$work/$name.holds") >"$work/$name.rows"
[ "${DCO_CODES_PLAN:-0}" != 1 ] || exit 0

# Run, or leave a hold short
if awk -v m="$margin" -v need="${STUB_NEEDS_MARGIN:-0}" 'BEGIN { exit !(m < need) }'; then
  echo "[dco_codes] short hold at margin $margin" >&2
  exit 3
fi
cp "$work/$name.ring" "$out"
