#!/usr/bin/env bash
# Crossings report tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/crossings
work=build/crossings_suite
report=tools/crossings/crossings_report.py
failures=0

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  echo "suite_crossings: $1: $2" >&2
  failures=$((failures + 1))
}

# Run the report on two crossings
# usage: report NAME COLD_RUN HOT_RUN; leaves $work/NAME.md, $work/NAME.err and $status
report() {
  python3 "$report" --config tests/cases/wires/config.toml --benches alpha,beta --base "$cases/base" \
    --base-name "run one" --name "run two" --crossing cold ss "temp=-40" "$2" \
    --crossing hot ff "temp=125 vdd=0.665" "$3" >"$work/$1.md" 2>"$work/$1.err"
  status=$?
}

# Check that a report holds one line
# usage: expect NAME CASE LINE
expect() {
  if grep -qxF "$3" "$work/$1.md"; then pass "crossings_$2"; else fail "crossings_$2" "no line '$3' in $work/$1.md"; fi
}

echo "suite_crossings: running the crossings report on $cases" >&2
rm -rf "$work"
mkdir -p "$work"

# Known answers, the worst value last at one crossing and first at the other
report good "$cases/cold" "$cases/hot"
if [ "$status" -eq 0 ]; then pass crossings_report_runs; else fail crossings_report_runs "exit $status: $(cat "$work/good.err")"; fi
expect good worst_last "| spread | cold | at most 4 ps | 4.4 | -10.0% | 3 | no |"
expect good worst_first "| spread | hot | at most 4 ps | 3.9 | 2.5% | not run there | yes |"
expect good under_min "| band | cold | at least 3 and at most 8 MHz | 2.9 | -3.3% | 4.2 | no |"
expect good near_max "| band | hot | at least 3 and at most 8 MHz | 7.8 | 2.5% | 7.2 | yes |"
expect good zero_limit_met "| overlap | cold | at least 0 MHz | 5 | 5 MHz | 8 | yes |"
expect good zero_limit_missed "| errors | hot | at most 0 | 2 | -2 | 0 | no |"
expect good printed_range "| alpha | gain_db | cold | 12.5 to 14 | 13 |"
expect good printed_one "| alpha | gain_db | hot | 9.75 | 10 |"
expect good printed_no_base "| beta | taps | hot | 31 | not run there |"
expect good crossing_points "| hot | ff | temp=125, vdd=0.665 |"
if grep -qE 'band_stretch|^\| (alpha|beta) \| (spread_ps|band_mhz|errors|overlap_mhz|cpu_s|cpu_tree_s|wall_s) \|' "$work/good.md"; then
  fail crossings_rows_left_out "a stretch row, a row's own figure or a run figure is among the lines"
else
  pass crossings_rows_left_out
fi
if [ "$(grep -c '^| [a-z]' "$work/good.md")" -eq 14 ]; then pass crossings_line_count; else fail crossings_line_count "$(grep -c '^| [a-z]' "$work/good.md") lines, expected 14"; fi

# A row that a crossing did not measure is listed, and fails the report
mkdir -p "$work/short"
cp -r "$cases/hot/spec" "$work/short/"
grep -v '^errors,' "$cases/hot/spec/values.csv" >"$work/short/spec/values.csv"
report missing_row "$cases/cold" "$work/short"
if [ "$status" -ne 0 ] && grep -qxF "| errors | hot | at most 0 | not measured |  | 0 | no |" "$work/missing_row.md" \
  && grep -q 'not measured: errors at hot' "$work/missing_row.err"; then
  pass crossings_missing_row
else
  fail crossings_missing_row "exit $status: $(cat "$work/missing_row.err")"
fi

# Missing and garbled inputs must fail
report missing_run "$cases/cold" "$work/no_such_run"
if [ "$status" -ne 0 ] && grep -q "can't read" "$work/missing_run.err"; then pass crossings_missing_run; else fail crossings_missing_run "exit $status"; fi
mkdir -p "$work/garbled_value"
cp -r "$cases/cold/spec" "$work/garbled_value/"
sed 's/^band,ss temp=-40.0,2.9,/band,ss temp=-40.0,two,/' "$cases/cold/spec/values.csv" >"$work/garbled_value/spec/values.csv"
report garbled_value "$work/garbled_value" "$cases/hot"
if [ "$status" -ne 0 ] && grep -q 'is not a number' "$work/garbled_value.err"; then pass crossings_garbled_value; else fail crossings_garbled_value "exit $status"; fi
mkdir -p "$work/garbled_log"
cp -r "$cases/hot/spec" "$work/garbled_log/"
sed -i 's/^gain_db = 9.75$/gain_db = 9.7.5/' "$work/garbled_log/spec/alpha/ff_temp_125.0_vdd_0.665/command.log"
report garbled_log "$cases/cold" "$work/garbled_log"
if [ "$status" -ne 0 ] && grep -q "'9.7.5' is not a number" "$work/garbled_log.err"; then pass crossings_garbled_log; else fail crossings_garbled_log "exit $status"; fi
mkdir -p "$work/two_runs"
cp -r "$cases/hot/spec" "$work/two_runs/"
cp -r "$work/two_runs/spec/beta/ff_temp_125.0_vdd_0.665" "$work/two_runs/spec/beta/ff_temp_-40.0"
report two_runs "$cases/cold" "$work/two_runs"
if [ "$status" -ne 0 ] && grep -q '2 runs, expected one' "$work/two_runs.err"; then pass crossings_two_runs; else fail crossings_two_runs "exit $status"; fi

echo "suite_crossings: $failures failures" >&2
[ "$failures" -eq 0 ]
