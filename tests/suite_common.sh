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

# Count a child's and a grandchild's CPU, against bash's own time of the same processes in the same shell
# Both figures read one run of the work, so a busy host moves them together; the shell's own part is the sourcing of
# the helpers, a few milliseconds. Missing the grandchild would read half, counting it twice would read double.
burn='awk "BEGIN { for (i = 0; i < 2e7; i++) s += i }"'
tree=$(WORK=$work bash -c "source benches/lib/common.sh
  TIMEFORMAT='%U %S'
  { time { $burn; bash -c '$burn & wait'; }; } 2>\"\$WORK/times_tree_own.txt\"
  lasma_cpu_figures" | awk '$1 == "cpu_tree_s" { print $3 }')
own=$(awk 'NF == 2 { print $1 + $2 }' "$work/times_tree_own.txt" 2>/dev/null)
if [ -n "$tree" ] && [ -n "$own" ] &&
  awk -v a="$own" -v b="$tree" 'BEGIN { exit !(a > 0.2 && b > 0.95 * a - 0.05 && b < 1.1 * a + 0.1) }'; then
  pass times_tree
else
  fail times_tree "the bench shell counted ${tree:-nothing} s against ${own:-nothing} s of its work"
fi

echo "suite_common: jobs" >&2
# Side-by-side runs follow the thread budget (LASMA_JOBS, else signoff's OMP_NUM_THREADS, else the cores), never
# more than the cores that the process may use
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
least() { echo $(($1 < $2 ? $1 : $2)); }
budget() { env -u OMP_NUM_THREADS -u LASMA_JOBS "$@" bash -c 'source benches/lib/common.sh; lasma_jobs 4'; }
export -f budget
expect jobs_most_one 1 env -u OMP_NUM_THREADS -u LASMA_JOBS bash -c 'source benches/lib/common.sh; lasma_jobs 1'
expect jobs_cores "$(least "$cores" 4)" budget
expect jobs_signoff_thread 1 budget OMP_NUM_THREADS=1
expect jobs_omp_two "$(least "$cores" 2)" budget OMP_NUM_THREADS=2
expect jobs_lasma_over_omp "$(least "$cores" 3)" budget OMP_NUM_THREADS=1 LASMA_JOBS=3
expect jobs_over_cores "$(least "$cores" 4)" budget LASMA_JOBS=64
refuse jobs_garbled budget LASMA_JOBS=two
refuse jobs_zero budget OMP_NUM_THREADS=0
if command -v taskset >/dev/null 2>&1 && [ "$cores" -ge 2 ]; then
  expect jobs_one_core 1 taskset -c 0 env -u OMP_NUM_THREADS -u LASMA_JOBS bash -c 'source benches/lib/common.sh; lasma_jobs 4'
  expect jobs_two_cores 2 taskset -c 0,1 env -u OMP_NUM_THREADS -u LASMA_JOBS bash -c 'source benches/lib/common.sh; lasma_jobs 4'
else
  fail jobs_taskset "taskset is missing or the machine has one core, so the core count cannot be checked"
fi

echo "suite_common: pool" >&2
# Five runs in a pool of two: each logs its start and end, so the log's order gives the most that ran at once. A run
# lasts a second, so that a busy host still starts the second run before the first ends (the test reads order).
pool_case() {
  local limit=$1 log=$2
  : >"$log"
  WORK=$work bash -c '
    source benches/lib/common.sh
    run() { echo "start $1" >>"$2"; sleep 1; echo "end $1" >>"$2"; }
    for k in 1 2 3 4 5; do lasma_pool_start "$1" "a test run" run "$k" "$2"; done
    lasma_pool_wait "a test run"' pool "$limit" "$log"
}
most_at_once() { awk '$1 == "start" { n++; if (n > m) m = n } $1 == "end" { n-- } END { print m + 0, NR }' "$1"; }
for limit in 1 2; do
  if pool_case "$limit" "$work/pool_$limit.log" && [ "$(most_at_once "$work/pool_$limit.log")" = "$limit 10" ]; then
    pass "pool_limit_$limit"
  else
    fail "pool_limit_$limit" "most at once and log lines: $(most_at_once "$work/pool_$limit.log"), expected $limit 10"
  fi
done
if WORK=$work bash -c 'source benches/lib/common.sh; lasma_pool_start 2 "a test run" false
  lasma_pool_start 2 "a test run" true; lasma_pool_wait "a test run"; echo finished' >"$work/pool_fail.out" 2>&1; then
  fail pool_failed_run "a failed run went unnoticed: $(tr '\n' ' ' <"$work/pool_fail.out")"
elif grep -q '^error: a test run failed' "$work/pool_fail.out" && ! grep -q finished "$work/pool_fail.out"; then
  pass pool_failed_run
else
  fail pool_failed_run "no error line: $(tr '\n' ' ' <"$work/pool_fail.out")"
fi

echo "suite_common: gains" >&2
# -150 kHz a code at 3 GHz, 4 ns periods and 10 ps taps: kp 2.25 and ki 0.03515625, the small-signal gains half
if make -s meas >&2; then
  printf 'freq_hz = 3.0e9\nhz_per_fine = -150e3\n' >"$work/gains_codes.txt"
  printf 'freq_hz = 3.0e9\n' >"$work/gains_no_gain.txt"
  expect gains_known "2.250000 0.035156 1.125000 0.017578" env MEAS=build/bin/lasma_meas \
    bash -c 'source benches/lib/common.sh; lasma_gains "$@"' gains "$work/gains_codes.txt" 10 4000
  refuse gains_no_fine_gain env MEAS=build/bin/lasma_meas \
    bash -c 'source benches/lib/common.sh; lasma_gains "$@"' gains "$work/gains_no_gain.txt" 10 4000
  refuse gains_garbled_tap env MEAS=build/bin/lasma_meas \
    bash -c 'source benches/lib/common.sh; lasma_gains "$@"' gains "$work/gains_codes.txt" 1x0 4000
else
  fail gains_build "lasma_meas does not build"
fi

echo "suite_common: $failures failures" >&2
[ "$failures" -eq 0 ]
