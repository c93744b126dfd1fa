#!/usr/bin/env bash
# LASMA wire loads doubled
# Reruns the sign-off benches with every estimated wire load doubled (wscale = 2) and writes doc/wires.md against
# the last sign-off run in this tree (build/signoff/lasma, made by `signoff run signoff/lasma.toml`).
set -euo pipefail
cd "$(dirname "$0")/../.."
config=signoff/lasma.toml
single=build/signoff/lasma/spec/values.csv
out=build/signoff/wires
benches=dco,loop,settle,model,tdc,refrx,div,retime,phase
jobs=$(nproc)
: "${PLOT_PYTHON:?set PLOT_PYTHON to a Python with matplotlib (make wires sets it)}"

# Check the run at the estimated loads
[ -s "$single" ] || { echo "error: no $single; run 'signoff run $config' first" >&2; exit 1; }
single_name=${WIRES_SINGLE_NAME:-"the sign-off run in build/signoff/lasma of $(date -u -r "$single" "+%Y-%m-%d %H:%M UTC")"}
mkdir -p "$out"

# Run every corner's benches, and beside them the phase bench at ss alone, as its rows are set there
# The tree that the benches run on is recorded first, since the document is written half an hour later, and
# WIRES_REPORT_ONLY=1 writes the document and the plot again from the last run's folders. signoff sim exits 1 when
# a row misses, which the report shows, so only a missing figure fails this target.
if [ "${WIRES_REPORT_ONLY:-0}" != 1 ]; then
  git rev-parse --short HEAD >"$out/revision" 2>/dev/null || echo "this tree" >"$out/revision"
  echo "[wires] benches at tt, ss and ff, and the phase bench at ss, with wscale = 2" >&2
  corner_jobs=$((jobs > 1 ? jobs - 1 : 1))
  signoff sim "$config" dco loop settle model tdc refrx div retime --corner tt,ss,ff --at wscale=2 -j "$corner_jobs" \
    --out "$out/corners" >"$out.corners.log" 2>&1 &
  corners_pid=$!
  signoff sim "$config" phase --corner ss --at wscale=2 -j 1 --out "$out/phase" >"$out.phase.log" 2>&1 || true
  wait "$corners_pid" || true
fi
[ -s "$out/revision" ] || { echo "error: no $out/revision; run make wires first" >&2; exit 1; }
revision=$(cat "$out/revision")

# Check that every bench ran to its end
# signoff names each run that gave no value, a crash or a time-out among them, on a line of its own.
for part in corners phase; do
  [ -s "$out/$part/spec/values.csv" ] || { echo "error: the $part run wrote no values; log in $out.$part.log" >&2; exit 1; }
  if grep -E '^row [a-z0-9_]+, not measured' "$out.$part.log" >&2; then
    echo "error: a bench of the $part run did not run to its end; log in $out.$part.log" >&2
    exit 1
  fi
done

# Join the two runs' values
{ head -n 1 "$out/corners/spec/values.csv"; tail -n +2 "$out/corners/spec/values.csv"; tail -n +2 "$out/phase/spec/values.csv"; } \
  >"$out/values.csv"

# Write the document
python3 tools/wires/wires_report.py --config "$config" --single "$single" --single-name "$single_name" \
  --double "$out/values.csv" --double-name "make wires of $revision" \
  --benches "$benches" --table "$out/margins.txt" >doc/wires.md.new
mv doc/wires.md.new doc/wires.md
echo "[wires] wrote doc/wires.md; margins in $out/margins.txt" >&2

# Plot the margins
"$PLOT_PYTHON" doc/plots/wires_plot.py "$out/margins.txt" doc/wires_margins.png
echo "[wires] wrote doc/wires_margins.png" >&2
