#!/usr/bin/env bash
# Flow report tests
set -u
cd "$(dirname "$0")/.."

cases=tests/cases/flow
work=build/flow_suite
failures=0

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  echo "suite_flow: $1: $2" >&2
  failures=$((failures + 1))
}

# Read a set of reports
# usage: report NAME ROUTE_LOG SLOW FAST TYPICAL; leaves $work/NAME.out, $work/NAME.err and $status
report() {
  local name=$1
  python3 tools/flow/flow_report.py --route-log "$cases/$2" --slow "$cases/$3" --fast "$cases/$4" \
    --typical "$cases/$5" >"$work/$name.out" 2>"$work/$name.err"
  status=$?
}

# Check figures of a report that must be read: NAME FIGURE=VALUE...
expect() {
  local name=$1 check figure value got
  shift
  if [ "$status" -ne 0 ]; then
    fail "flow_$name" "exit $status: $(head -n 1 "$work/$name.err")"
    return
  fi
  for check in "$@"; do
    figure=${check%%=*}
    value=${check#*=}
    got=$(awk -v f="$figure" '$1 == f && $2 == "=" { print $3 }' "$work/$name.out")
    if [ "$got" != "$value" ]; then
      fail "flow_$name" "$figure is '$got', not $value"
      return
    fi
  done
  pass "flow_$name"
}

# Check that a report fails with no figure: NAME
refuse() {
  if [ "$status" -ne 0 ] && [ ! -s "$work/$1.out" ]; then
    pass "flow_$1"
  else
    fail "flow_$1" "exit $status with $(wc -l <"$work/$1.out") figures"
  fi
}

echo "suite_flow: reading the flow's reports in $cases" >&2
rm -rf "$work"
mkdir -p "$work"

# Known slacks, the slow corner's setup and the fast corner's hold the worst, the fast report in ps
report known route_clean.log slow.rpt fast.rpt typical.rpt
expect known route_violations=0 setup_slack_slow_ns=-0.2500 setup_slack_fast_ns=0.3100 hold_slack_slow_ns=0.0120 \
  hold_slack_fast_ns=-0.0080 setup_slack_ns=-0.2500 hold_slack_ns=-0.0080 setup_slack_typical_ns=1.1000 \
  logic_power_mw=1.5089 cells=1200

# The other order: the fast corner's setup and the slow corner's hold the worst
report other_order route_clean.log slow_second.rpt fast_second.rpt typical.rpt
expect other_order setup_slack_ns=-0.1250 hold_slack_ns=-0.0300 setup_slack_slow_ns=0.4000 hold_slack_fast_ns=0.0450

# The last count of the router, not its largest or its first
report route_last route_dirty.log slow.rpt fast.rpt typical.rpt
expect route_last route_violations=3

# Missing and garbled inputs, each of which must fail: name, route log and the slow, fast and typical reports
while read -r name route slow fast typical; do
  report "$name" "$route" "$slow" "$fast" "$typical"
  refuse "$name"
done <<'CASES'
missing_route no_such.log slow.rpt fast.rpt typical.rpt
missing_corner route_clean.log slow.rpt no_such.rpt typical.rpt
route_unfinished route_unfinished.log slow.rpt fast.rpt typical.rpt
route_garbled route_garbled.log slow.rpt fast.rpt typical.rpt
slack_unconstrained route_clean.log slow_unconstrained.rpt fast.rpt typical.rpt
slow_truncated route_clean.log slow_truncated.rpt fast.rpt typical.rpt
power_missing route_clean.log slow.rpt fast.rpt typical_no_total.rpt
corners_swapped route_clean.log fast.rpt slow.rpt typical.rpt
other_layout route_clean.log slow.rpt fast_other_layout.rpt typical.rpt
CASES

echo "suite_flow: $failures failures" >&2
[ "$failures" -eq 0 ]
