#!/usr/bin/env bash
# Wire report tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/wires
work=build/wires_suite
report=tools/wires/wires_report.py
failures=0

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  echo "suite_wires: $1: $2" >&2
  failures=$((failures + 1))
}

# Run the report on the test inputs
# usage: report NAME DOUBLE_CSV; leaves $work/NAME.md, $work/NAME.err and $status
report() {
  python3 "$report" --config "$cases/config.toml" --single "$cases/single.csv" --single-name "run one" \
    --double "$2" --double-name "run two" --benches alpha,beta --table "$work/$1.table" \
    >"$work/$1.md" 2>"$work/$1.err"
  status=$?
}

# Check one table line of a report
# usage: expect NAME ROW CORNER 1X MARGIN_1X 2X MARGIN_2X HOLDS
expect() {
  local name=$1
  shift
  local line="| $1 | $2 | "
  if grep -qF "$line" "$work/$name.md" && grep -F "$line" "$work/$name.md" | grep -qF "| $3 | $4 | $5 | $6 | $7 |"; then
    pass "wires_${1}_$2"
  else
    fail "wires_${1}_$2" "expected '$3 $4 $5 $6 $7', got '$(grep -F "$line" "$work/$name.md")'"
  fi
}

echo "suite_wires: running the wire report on $cases" >&2
rm -rf "$work"
mkdir -p "$work"

# Known answers, the worst value first in one run and last in the other
report good "$cases/double.csv"
if [ "$status" -eq 0 ]; then pass wires_report_runs; else fail wires_report_runs "exit $status: $(cat "$work/good.err")"; fi
expect good spread ss 3 25.0% 4.6 -15.0% no
expect good band tt 3.6 20.0% 3.3 10.0% yes
expect good band ff 7.2 10.0% 7.6 5.0% yes
expect good overlap ss 12 "12 MHz" -1.5 "-1.5 MHz" no
expect good errors ss 0 0 1 -1 no
if grep -q 'band_stretch' "$work/good.md"; then fail wires_stretch_left_out "a stretch row is in the report"; else pass wires_stretch_left_out; fi
if [ "$(grep -c '^| [a-z]' "$work/good.md")" -eq 10 ]; then pass wires_row_count; else fail wires_row_count "$(grep -c '^| [a-z]' "$work/good.md") rows, expected 10"; fi
if grep -qx 'spread ss 0.25 -0.15' "$work/good.table"; then pass wires_margin_table; else fail wires_margin_table "$(head -n 1 "$work/good.table")"; fi

# Missing and garbled inputs must fail
report missing_file "$work/no_such.csv"
if [ "$status" -ne 0 ] && grep -q "can't read" "$work/missing_file.err"; then pass wires_missing_file; else fail wires_missing_file "exit $status"; fi
grep -v '^errors,ff ' "$cases/double.csv" >"$work/short.csv"
report missing_row "$work/short.csv"
if [ "$status" -ne 0 ] && grep -q 'no figure for errors at ff (2x)' "$work/missing_row.err"; then pass wires_missing_row; else fail wires_missing_row "exit $status: $(cat "$work/missing_row.err")"; fi
sed 's/^band,ss wscale=2.0,4.0,/band,ss wscale=2.0,four,/' "$cases/double.csv" >"$work/garbled.csv"
report garbled "$work/garbled.csv"
if [ "$status" -ne 0 ] && grep -q 'is not a number' "$work/garbled.err"; then pass wires_garbled_value; else fail wires_garbled_value "exit $status"; fi
sed 's/^band,ss wscale=2.0,4.0,/band,ss wscale=2.0,nan,/' "$cases/double.csv" >"$work/nan.csv"
report nan "$work/nan.csv"
if [ "$status" -ne 0 ] && grep -q 'not a finite number' "$work/nan.err"; then pass wires_nan_value; else fail wires_nan_value "exit $status"; fi
tail -n +2 "$cases/double.csv" >"$work/headless.csv"
report headless "$work/headless.csv"
if [ "$status" -ne 0 ] && grep -q 'header' "$work/headless.err"; then pass wires_no_header; else fail wires_no_header "exit $status"; fi

# Wire-load check of netlists
# usage: wire_check NAME EXIT TEXT; runs the check on tests/cases/wires/check_NAME.sp
wire_check() {
  local output status
  output=$(python3 tools/wires/wire_check.py "$cases/check_$1.sp" 2>&1)
  status=$?
  if [ "$status" -eq "$2" ] && grep -qF "$3" <<<"$output"; then pass "wire_check_$1"; else fail "wire_check_$1" "exit $status: $output"; fi
}
echo "suite_wires: wire-load check" >&2
wire_check good 0 "2 subcircuits, 2 inner nets, 3 wire loads"
wire_check copied 1 "pair: no wire load on m (first used on line 4)"
wire_check misspelt 1 "top: wire load cmid sits on mdi, which no device uses (line 17)"
wire_check twice 1 "pair: 2 wire loads on m (cm, cy)"
wire_check unit 1 "wire load cm is '{0.15a*wscale}', not {N f*wscale}"
wire_check small 1 "wire load cm on m is 0.015 fF, under the 0.15 fF of a local net"
wire_check open 1 "top has no .ends"
wire_check unknown 1 "unknown device qp1"
wire_check no_such_file 1 "can't read"
if output=$(python3 tools/wires/wire_check.py spice/*.sp 2>&1); then
  pass wire_check_blocks
else
  fail wire_check_blocks "$output"
fi

echo "suite_wires: $failures failures" >&2
[ "$failures" -eq 0 ]
