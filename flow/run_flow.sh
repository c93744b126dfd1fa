#!/usr/bin/env bash
# Stock OpenROAD flow for the LASMA logic
# usage: flow/run_flow.sh WORK_DIR [TARGET]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: run_flow.sh WORK_DIR [TARGET]}
target=${2:-finish}
mkdir -p "$work"
work=$(cd "$work" && pwd)

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow: no stock flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
command -v openroad >/dev/null 2>&1 || { echo "run_flow: openroad is not on PATH" >&2; exit 1; }
command -v yosys >/dev/null 2>&1 || { echo "run_flow: yosys is not on PATH" >&2; exit 1; }

# Take the thread budget from OMP_NUM_THREADS, else every core
cores=${OMP_NUM_THREADS:-$(nproc)}
[[ $cores =~ ^[1-9][0-9]*$ ]] || { echo "run_flow: the thread budget '$cores' is no whole number" >&2; exit 1; }

# Keep the project's make variables from the flow's make, whose CORNER is its own
unset MAKEFLAGS MFLAGS MAKELEVEL CORNER

# Run the flow with a short TMPDIR, where abc does not hang
echo "run_flow: stock flow to $target in $work on $cores threads" >&2
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" LASMA_ROOT="$root" NUM_CORES="$cores" \
  "$target" >"$work/flow.log" 2>&1 || {
  tail -n 20 "$work/flow.log" >&2
  echo "run_flow: the flow failed; log in $work/flow.log" >&2
  exit 1
}
echo "run_flow: done" >&2
