#!/usr/bin/env bash
# Logic testbench figures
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
       calibration_fails reference_lost lock_lost change_n drift refine"

# build the testbench
echo "logic_bench: building the testbench" >&2
if ! make -s rtl-tb >"$work/make.log" 2>&1; then
    cat "$work/make.log" >&2
    echo "logic_bench: make rtl-tb failed" >&2
    exit 1
fi

# run every case
# A case that ends without a RESULT count (a crash or the testbench's own
# time limit) stops the bench with an error, never a zero.
failures=0
unknowns=0
for name in $cases; do
    echo "logic_bench: case $name" >&2
    log=$work/$name.log
    vvp -n build/rtl/lasma_logic_tb.vvp "+case=$name" >"$log" 2>&1
    status=$?
    result=$(sed -n "s/^RESULT $name checks [0-9]* failures \([0-9]*\)$/\1/p" "$log")
    if [ $status -ne 0 ] || [ -z "$result" ]; then
        echo "logic_bench: case $name did not finish (status $status)" >&2
        exit 1
    fi
    failures=$((failures + result))
    if [ "$name" = reset ]; then
        unknowns=$(grep -c '^CHECK FAIL reset: unknown' "$log")
    fi
    grep '^CHECK FAIL' "$log" >&2
done

echo "logic.failures = $failures"
echo "logic.reset_unknowns = $unknowns"
