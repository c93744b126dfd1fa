#!/usr/bin/env bash
# Tests of the bench helpers' own arithmetic
set -u
cd "$(dirname "$0")/.."

work=build/common_suite
failures=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  echo "suite_common: $1: $2" >&2
  failures=$((failures + 1))
}

# Run a helper of benches/lib/common.sh in a shell of its own
# usage: helper FUNCTION ARG...
helper() {
  WORK=$work bash -c 'source benches/lib/common.sh; "$@"' helper "$@"
}

# Check that a helper prints exactly the expected text
# usage: expect NAME EXPECTED FUNCTION ARG...
expect() {
  local name=$1 expected=$2 got
  shift 2
  if got=$(helper "$@" 2>"$work/$name.err") && [ "$got" = "$expected" ]; then
    pass "$name"
  else
    fail "$name" "expected '$expected', got '${got:-nothing}' ($(head -c 200 "$work/$name.err"))"
  fi
}

# Check that a helper fails
# usage: refuse NAME FUNCTION ARG...
refuse() {
  local name=$1
  shift
  if helper "$@" >"$work/$name.out" 2>&1; then
    fail "$name" "accepted: $(head -c 200 "$work/$name.out")"
  else
    pass "$name"
  fi
}

echo "suite_common: times" >&2
# A minute counts 60 seconds, and both lines add up: 1.5 + 0.5 + 62 + 0.3 s
printf '0m1.5s 0m0.5s\n1m2.000s 0m0.3s\n' >"$work/times_known.txt"
expect times_known 64.3 lasma_times_total "$work/times_known.txt"
printf '1m2.000s 0m0.3s\n0m1.5s 0m0.5s\n' >"$work/times_swapped.txt"
expect times_swapped 64.3 lasma_times_total "$work/times_swapped.txt"
printf '0m1.5 0m0.5s\n1m2.000s 0m0.3s\n' >"$work/times_garbled.txt"
refuse times_garbled lasma_times_total "$work/times_garbled.txt"
printf '0m1.5s 0m0.5s\n' >"$work/times_one_line.txt"
refuse times_one_line lasma_times_total "$work/times_one_line.txt"
printf '0m1.5s 0m0.5s\n1m2.000s 0m0.3s\n0m0.1s 0m0.1s\n' >"$work/times_three_lines.txt"
refuse times_three_lines lasma_times_total "$work/times_three_lines.txt"
refuse times_missing lasma_times_total "$work/none.txt"

# Count a child's and a grandchild's CPU, against bash's own time of the same work
# The work is a fixed count of loop steps, so its CPU does not depend on how busy the machine is.
burn='awk "BEGIN { for (i = 0; i < 2e7; i++) s += i }"'
own=$( { TIMEFORMAT='%U %S'; time bash -c "$burn; bash -c '$burn & wait'"; } 2>&1 | awk '{ print $1 + $2 }')
tree=$(WORK=$work bash -c "source benches/lib/common.sh; $burn; bash -c '$burn & wait'; lasma_cpu_figures" \
  | awk '$1 == "cpu_tree_s" { print $3 }')
if [ -n "$tree" ] && awk -v a="$own" -v b="$tree" 'BEGIN { exit !(a > 0.2 && b > 0.75 * a && b < 1.25 * a) }'; then
  pass times_tree
else
  fail times_tree "the bench shell counted ${tree:-nothing} s against ${own:-nothing} s of its work"
fi

echo "suite_common: jobs" >&2
# Side-by-side runs follow the cores that the process may use, whatever OMP_NUM_THREADS says
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
expect jobs_most_one 1 lasma_jobs 1
expect jobs_omp_threads "$((cores < 4 ? cores : 4))" env OMP_NUM_THREADS=1 bash -c 'source benches/lib/common.sh; lasma_jobs 4'
if command -v taskset >/dev/null 2>&1 && [ "$cores" -ge 2 ]; then
  expect jobs_one_core 1 taskset -c 0 bash -c 'source benches/lib/common.sh; lasma_jobs 4'
  expect jobs_two_cores 2 taskset -c 0,1 bash -c 'source benches/lib/common.sh; lasma_jobs 4'
else
  fail jobs_cores "taskset is missing or the machine has one core, so the core count cannot be checked"
fi

echo "suite_common: $failures failures" >&2
[ "$failures" -eq 0 ]
