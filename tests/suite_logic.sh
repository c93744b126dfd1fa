#!/usr/bin/env bash
# Logic bench tests
set -u
cd "$(dirname "$0")/.."

bench=build/bin/lasma_logic_bench
known=tests/cases/model/known
work=build/logic_suite
failures=0

progress() { echo "suite_logic: $*" >&2; }
pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  progress "$1: $2"
  failures=$((failures + 1))
}

# Run the bench, keeping stdout, stderr and status
run() {
  "$bench" "$@" >"$work/out" 2>"$work/err"
  status=$?
}

# Build the bench
progress "building lasma_logic_bench"
if ! make -s logic-bench >&2; then
  echo "FAIL logic_bench_build"
  exit 1
fi
rm -rf "$work"
mkdir -p "$work/empty" "$work/garbled" "$work/slow"

# Run the judges' known answers
progress "running lasma_logic_bench --self-test"
run --self-test
self_failed=0
while IFS= read -r line; do
  if [[ $line =~ ^(PASS|FAIL)\ [a-z0-9_]+$ ]]; then
    echo "$line"
    [[ $line == FAIL* ]] && self_failed=1
  else
    fail self_test_output "unparsed line '$line'"
  fi
done <"$work/out"
for name in judge_first_lock judge_hold_dropped judge_hold_kept judge_rails judge_tdc_range judge_worst_hit_second \
  judge_worst_hit_first judge_hit_out_of_range judge_watchdog_edge law_band_end law_slow_offset \
  population_tally_rising population_tally_falling population_tally_limit search_between_codes search_on_a_code \
  search_beyond_band search_error_sign search_tally_rising search_tally_falling; do
  grep -qx "PASS $name\|FAIL $name" "$work/out" || fail "$name" "--self-test printed no result"
done
if [[ $status != 0 && $self_failed == 0 ]]; then
  fail self_test_exit "--self-test exited with $status and no FAIL line"
fi

# Refuse to run without a usable fit
refuse() {
  local name=$1 expected=$2
  shift 2
  run "$@"
  if [[ $status == 1 ]] && grep -q -- "$expected" "$work/err" && [[ ! -s $work/out ]]; then
    pass "$name"
  else
    fail "$name" "exit $status, expected 1 with '$expected': $(tail -n 1 "$work/err")"
  fi
}
cp "$known/fit_garbled.txt" "$work/garbled/fit_tt.txt"
refuse cli_no_fit "no fit_\*.txt" --fits "$work/empty"
refuse cli_missing_folder "lasma_logic_bench:" --fits "$work/no_such_folder"
refuse cli_garbled_fit "expected 'name value'" --fits "$work/garbled"
refuse cli_unknown_case "unknown case" --fits "$known" --case wander
refuse cli_bad_option "bad option" --fits

# Lock must not pass where the DCO can't reach the band
# Tripling the law's k puts the synthetic tt band at 0.46 to 1.85 GHz, so
# the count of feedback edges must fail at every N whatever the logic does.
# A lock flag alone can pass, on half the reference rate.
sed 's/^dco_k_ps_per_ff .*/dco_k_ps_per_ff 11.63163/' "$known/fit_tt_synthetic.txt" >"$work/slow/fit_tt.txt"
progress "running lock_from_reset on a fit whose band ends at 1.85 GHz"
run --fits "$work/slow" --case lock_from_reset
count_fails=$(grep -c '^CHECK FAIL lock_from_reset: tt N = 1[0-4] one feedback edge a reference cycle' "$work/err")
failed=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/out")
if [[ $status == 0 ]] && [[ $(sed -n 2p "$work/out") == "checks = 20" ]] && [[ $(wc -l <"$work/out") == 2 ]] &&
  [[ $count_fails == 5 ]] && [[ -n $failed ]] && ((failed >= 5)); then
  pass unreachable_band_fails
else
  fail unreachable_band_fails "exit $status, $(tr '\n' ' ' <"$work/out"), $count_fails edge-count checks failed"
fi

progress "$failures failures"
[[ $failures == 0 ]]
