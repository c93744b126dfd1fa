#!/usr/bin/env bash
# Build tests
set -u
cd "$(dirname "$0")/.."

work=build/build_suite
failures=0

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  echo "suite_build: $1: $2" >&2
  failures=$((failures + 1))
}

# Build every tool into an empty folder with a bench temperature on the command line
# A temperature must reach the benches and never the tools, since iverilog reads TEMP as its temporary folder.
echo "suite_build: make tools TEMP=125 into an empty $work" >&2
rm -rf "$work"
mkdir -p "$work"
if make -j2 BUILD="$work/build" tools TEMP=125 >"$work/make.log" 2>&1; then
  missing=""
  for file in bin/lasma_meas bin/mack bin/lasma_model bin/lasma_logic_bench cosim/lasma_logic_cosim.vvp \
    cosim/lasma_settle_cosim.vvp; do
    [ -s "$work/build/$file" ] || missing+=" $file"
  done
  if [ -z "$missing" ]; then
    pass build_tools_with_temp
  else
    fail build_tools_with_temp "make ran, but left no$missing"
  fi
else
  fail build_tools_with_temp "make tools TEMP=125 failed; log in $work/make.log"
fi

# Check that the temperature still reaches the bench
if make -n BUILD="$work/build" dco CORNER=ss TEMP=125 2>/dev/null | grep -qx 'bash benches/run_bench.sh dco ss 125'; then
  pass build_temp_reaches_bench
else
  fail build_temp_reaches_bench "make -n dco CORNER=ss TEMP=125 does not pass 125 to the bench"
fi

echo "suite_build: $failures failures" >&2
[ "$failures" -eq 0 ]
