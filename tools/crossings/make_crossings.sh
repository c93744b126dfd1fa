#!/usr/bin/env bash
# LASMA crossings
# Runs each block's bench once at the crossings of the corners' ranges and writes doc/crossings.md against the last
# sign-off run in this tree (build/signoff/lasma, made by `signoff run signoff/lasma.toml`).
set -euo pipefail
cd "$(dirname "$0")/../.."
config=signoff/lasma.toml
base=build/signoff/lasma
out=build/signoff/crossings
benches=dco,phase,tdc,refrx,div,retime

# Crossings: name, corner and the points of --at that move it off its own range
crossings=(
  "slow_cold ss temp=-40"
  "fast_hot_low ff temp=125 vdd=0.665 vdda=0.665"
  "slow_small_caps ss cscale=0.85"
  "fast_large_caps ff cscale=1.15"
)

# Check the sign-off run
[ -s "$base/spec/values.csv" ] || { echo "error: no $base/spec/values.csv; run 'signoff run $config' first" >&2; exit 1; }
base_name=${CROSSINGS_BASE_NAME:-"the sign-off run in $base of $(date -u -r "$base/spec/values.csv" "+%Y-%m-%d %H:%M UTC")"}
rm -rf "$out"
mkdir -p "$out"

# Record the tree that the benches run on, since the document is written a quarter of an hour later
revision=$(git rev-parse --short HEAD 2>/dev/null || echo "this tree")

# Run the crossings side by side, sharing the cores
# signoff sim exits 1 when a row misses, which the report shows, so only a missing figure fails this target.
cores=$(nproc)
jobs=$((cores / ${#crossings[@]}))
[ "$jobs" -ge 1 ] || jobs=1
pids=()
for crossing in "${crossings[@]}"; do
  read -r name corner points <<<"$crossing"
  at=()
  for point in $points; do at+=(--at "$point"); done
  echo "[crossings] $name: ${benches//,/ } at $corner $points, $jobs cores" >&2
  signoff sim "$config" ${benches//,/ } --corner "$corner" "${at[@]}" -j "$jobs" --out "$out/$name" \
    >"$out/$name.log" 2>&1 &
  pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid" || true; done

# Write the document
# The report lists each row that a crossing did not measure, and then exits 1, so the record is kept either way.
arguments=()
for crossing in "${crossings[@]}"; do
  read -r name corner points <<<"$crossing"
  [ -s "$out/$name/spec/values.csv" ] || { echo "error: the $name run wrote no values; log in $out/$name.log" >&2; exit 1; }
  arguments+=(--crossing "$name" "$corner" "$points" "$out/$name")
done
status=0
python3 tools/crossings/crossings_report.py --config "$config" --benches "$benches" --base "$base" \
  --base-name "$base_name" --name "make crossings of $revision" \
  "${arguments[@]}" >doc/crossings.md.new || status=$?
[ -s doc/crossings.md.new ] || { rm -f doc/crossings.md.new; echo "error: the crossings report failed" >&2; exit 1; }
mv doc/crossings.md.new doc/crossings.md
echo "[crossings] wrote doc/crossings.md" >&2
[ "$status" -eq 0 ] || echo "error: a row was not measured at a crossing; doc/crossings.md lists it" >&2
exit "$status"
