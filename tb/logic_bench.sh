#!/usr/bin/env bash
# Logic bench figures
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
work=${SIGNOFF_DIR:-$(mktemp -d -t lasma_logic.XXXXXX)}
mkdir -p "$work"

cases="decode_table decode_sweep pi_response lock_step_late lock_step_early lock_saturated_late
       lock_saturated_early lock_saturated_far lock_frequency_offset reset registers
       lock_tt_n10 lock_tt_n11 lock_tt_n12 lock_tt_n13 lock_tt_n14
       lock_ss_n10 lock_ss_n11 lock_ss_n12 lock_ss_n13 lock_ss_n14
       lock_ff_n10 lock_ff_n11 lock_ff_n12 lock_ff_n13 lock_ff_n14
       coarse_early coarse_full_window coarse_last_short
       calibration_fails middle_retry middle_fails middle_hold_again middle_retry_code
       reference_lost lock_lost change_n drift refine"

# build both testbenches
echo "logic_bench: building the Icarus testbench and the model bench" >&2
if ! make -s rtl-tb logic-bench >"$work/make.log" 2>&1; then
    cat "$work/make.log" >&2
    echo "logic_bench: the build failed" >&2
    exit 1
fi

# run every Icarus case and every model case, side by side
# The model cases run on the Verilated logic around the model, on the corner fits in tests/cases/model (the model
# bench's own output, committed with it). A case that ends without its counts (a crash or the testbench's own cycle
# limit) stops the bench with an error, never a zero.
model_cases=$(build/bin/lasma_logic_bench --list) || { echo "logic_bench: the model bench lists no case" >&2; exit 1; }
[ -n "$model_cases" ] || { echo "logic_bench: the model bench lists no case" >&2; exit 1; }
echo "logic_bench: model cases on tests/cases/model/fit_*.txt, beside the Icarus cases" >&2
# shellcheck disable=SC2086
bash tb/run_cases.sh model "$work" model_ $model_cases &
model_pid=$!
# shellcheck disable=SC2086
bash tb/run_cases.sh icarus "$work" "" $cases
icarus_status=$?
wait "$model_pid"
model_status=$?
[ "$icarus_status" -eq 0 ] && [ "$model_status" -eq 0 ] || { echo "logic_bench: a case did not run" >&2; exit 1; }

failures=0
unknowns=""
for name in $cases; do
    log=$work/$name.log
    status=$(cat "$work/$name.status")
    result=$(sed -n "s/^RESULT $name checks [0-9]* failures \([0-9]*\)$/\1/p" "$log")
    if [ "$status" -ne 0 ] || [ -z "$result" ]; then
        echo "logic_bench: case $name did not finish (status $status)" >&2
        exit 1
    fi
    failures=$((failures + result))
    if [ "$name" = reset ]; then
        unknowns=$(grep -c '^CHECK FAIL reset: unknown' "$log")
    fi
    grep '^CHECK FAIL' "$log" >&2
done
[ -n "$unknowns" ] || { echo "logic_bench: the reset case did not run" >&2; exit 1; }

model_failures=0
model_checks=0
for name in $model_cases; do
    status=$(cat "$work/model_$name.status")
    grep 'CHECK FAIL' "$work/model_$name.log" >&2
    case_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/model_$name.out")
    case_checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$work/model_$name.out")
    if [ -z "$case_failures" ] || [ -z "$case_checks" ] || [ "$case_checks" -eq 0 ]; then
        tail -n 5 "$work/model_$name.log" >&2
        echo "logic_bench: model case $name did not finish (status $status)" >&2
        exit 1
    fi
    model_failures=$((model_failures + case_failures))
    model_checks=$((model_checks + case_checks))
done
echo "logic_bench: model cases $model_checks checks, $model_failures failures" >&2

# pass the population's figures on
population=""
for figure in runs retries restarts worst_lock_cycles misses unlocked middle_longest_cycles search_outside \
              search_ambiguous search_error_worst_pct full_window_error_worst_pct coarse_longest_cycles; do
    line=$(grep -E "^population_$figure = -?[0-9]+(\.[0-9]+)?$" "$work/model_population.out" 2>/dev/null)
    [ -n "$line" ] || { echo "logic_bench: the population case printed no population_$figure" >&2; exit 1; }
    population="$population$line
"
done
grep '^logic_bench: MISS population' "$work/model_population.log" >&2

echo "failures = $((failures + model_failures))"
echo "icarus_failures = $failures"
echo "model_failures = $model_failures"
echo "reset_unknowns = $unknowns"
printf '%s' "$population"

# CPU over the bench's process tree
WORK=$work
source "$root/benches/lib/common.sh"
lasma_cpu_figures
