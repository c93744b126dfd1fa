#!/usr/bin/env bash
# Run cases of the logic's benches side by side, as many at once as the machine has cores
# usage: run_cases.sh icarus|model OUT_DIR PREFIX CASE...
# icarus runs build/rtl/lasma_logic_tb.vvp +case=CASE, model runs build/bin/lasma_logic_bench --case CASE (on the
# fits in tests/cases/model). Each case leaves OUT_DIR/PREFIX<CASE>.log (its output, and for model its progress),
# OUT_DIR/PREFIX<CASE>.out (model: the figures it printed) and OUT_DIR/PREFIX<CASE>.status (its exit status). The
# callers read these in their own order, so the output does not depend on which case ends first.
set -u
cd "$(dirname "$0")/.." || exit 1
usage="usage: run_cases.sh icarus|model OUT_DIR PREFIX CASE..."
kind=${1:?$usage}
out=${2:?$usage}
prefix=${3?$usage}
shift 3
[ $# -gt 0 ] || { echo "run_cases.sh: no case given" >&2; exit 2; }
case $kind in
  icarus) [ -e build/rtl/lasma_logic_tb.vvp ] || { echo "run_cases.sh: missing build/rtl/lasma_logic_tb.vvp" >&2; exit 2; } ;;
  model) [ -x build/bin/lasma_logic_bench ] || { echo "run_cases.sh: missing build/bin/lasma_logic_bench" >&2; exit 2; } ;;
  *) echo "$usage" >&2; exit 2 ;;
esac
mkdir -p "$out"
jobs=$(nproc 2>/dev/null || echo 1)

# One case: its status goes to a file, so that xargs runs every case whatever another's status
# shellcheck disable=SC2016
printf '%s\n' "$@" | xargs -P "$jobs" -I{} bash -c '
  kind=$1 out=$2 prefix=$3 name=$4
  if [ "$kind" = icarus ]; then
    vvp -n build/rtl/lasma_logic_tb.vvp "+case=$name" >"$out/$prefix$name.log" 2>&1
  else
    build/bin/lasma_logic_bench --case "$name" >"$out/$prefix$name.out" 2>"$out/$prefix$name.log"
  fi
  echo $? >"$out/$prefix$name.status"' _ "$kind" "$out" "$prefix" {}

# A case that left no status did not run
missing=0
for name in "$@"; do
  [ -s "$out/$prefix$name.status" ] || { echo "run_cases.sh: case $name left no status" >&2; missing=1; }
done
exit $missing
