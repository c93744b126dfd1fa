#!/usr/bin/env bash
# LASMA datasheet
set -euo pipefail
cd "$(dirname "$0")/../.."
config=signoff/lasma.toml
run=${DATASHEET_RUN:-build/signoff/lasma}
trace_corner=${DATASHEET_TRACE_CORNER:-tt}
spectrum_corner=${DATASHEET_SPECTRUM_CORNER:-ss}
n=${DATASHEET_N:-12}
seed=${DATASHEET_SEED:-1}
out=build/datasheet
model=build/bin/lasma_model
: "${PLOT_PYTHON:?set PLOT_PYTHON to a Python with matplotlib (make datasheet sets it)}"

# Check the run and name it
for file in report.json spec/values.csv; do
  [ -s "$run/$file" ] || { echo "error: no $run/$file; run 'signoff run $config' first, or set DATASHEET_RUN" >&2; exit 1; }
done
if [ -n "${DATASHEET_RUN_NAME:-}" ]; then
  name=$DATASHEET_RUN_NAME
else
  name=$(python3 tools/datasheet/run_name.py "$run") \
    || { echo "error: set DATASHEET_RUN_NAME to name the run in $run" >&2; exit 1; }
fi
echo "[datasheet] run in $run: $name" >&2
mkdir -p "$out"

# Run the model on the run's fits for one lock run and the spectrum by source
for corner in "$trace_corner" "$spectrum_corner"; do
  [ -s "$run/spec/model/$corner/lasma_fit.txt" ] || { echo "error: no $run/spec/model/$corner/lasma_fit.txt" >&2; exit 1; }
done
echo "[datasheet] lasma_model trace at $trace_corner and spectrum at $spectrum_corner, N = $n, seed $seed" >&2
"$model" trace --fit "$run/spec/model/$trace_corner/lasma_fit.txt" --n "$n" --seed "$seed" \
  >"$out/trace_$trace_corner.txt" 2>"$out/trace.log" || { cat "$out/trace.log" >&2; exit 1; }
"$model" spectrum --fit "$run/spec/model/$spectrum_corner/lasma_fit.txt" --n "$n" --seed "$seed" \
  >"$out/spectrum_$spectrum_corner.txt" 2>"$out/spectrum.log" || { cat "$out/spectrum.log" >&2; exit 1; }

# Write the document, then draw the plots, then put the document in place
python3 tools/datasheet/datasheet.py --config "$config" --run "$run" --run-name "$name" --pending signoff/pending \
  --wires doc/wires.md --crossings doc/crossings.md --fits tests/cases/model \
  --trace "$trace_corner" "$out/trace_$trace_corner.txt" --spectrum "$spectrum_corner" "$out/spectrum_$spectrum_corner.txt" \
  >"$out/datasheet.md"
"$PLOT_PYTHON" doc/plots/make_plots.py --run "$run" --trace "$out/trace_$trace_corner.txt" \
  --spectrum "$out/spectrum_$spectrum_corner.txt" --out doc
mv "$out/datasheet.md" doc/datasheet.md
echo "[datasheet] wrote doc/datasheet.md and its plots" >&2
