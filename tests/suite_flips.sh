#!/usr/bin/env bash
# TDC flip search suite
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
cases=tests/cases/flips
flips=benches/lib/flips.sh
work=$(mktemp -d -t lasma_flips.XXXXXX)
trap 'rm -rf "$work"' EXIT

progress() { echo "suite_flips: $*" >&2; }
pass() { echo "PASS $1"; }
fail() {
    echo "FAIL $1"
    progress "$1: $2"
}

# Compare a command's output with the expected lines; the command must succeed
expect() {
    local name=$1 expected=$2
    shift 2
    if ! "$@" >"$work/$name.out" 2>"$work/$name.err"; then
        fail "$name" "command failed: $(head -n 3 "$work/$name.err")"
    elif [ "$(cat "$work/$name.out")" != "$expected" ]; then
        fail "$name" "printed $(tr '\n' ';' <"$work/$name.out"), expected $(echo "$expected" | tr '\n' ';')"
    else
        pass "$name"
    fi
}

# The command must fail
refuse() {
    local name=$1
    shift
    if "$@" >"$work/$name.out" 2>"$work/$name.err"; then
        fail "$name" "accepted bad input"
    else
        pass "$name"
    fi
}

# The command must fail with the given status
refuse_with() {
    local name=$1 status=$2 code=0
    shift 2
    "$@" >"$work/$name.out" 2>"$work/$name.err" || code=$?
    if [ "$code" -eq "$status" ]; then
        pass "$name"
    else
        fail "$name" "exit status $code, expected $status"
    fi
}

# Read runs from the deck's log
# ref_clk at 300 ps and fb_clk at 348 ps give +48 ps; the second run's fb_clk leads ref_clk by 12.5 ps. The early
# reads sit nearer mid-supply but on the same side, so they pass.
progress "reading runs from flip deck logs"
expect runs_two $'40 48.0000 00001111\n-10.5 -12.5000 00000001' bash "$flips" runs "$cases/two.log"
refuse runs_garbled bash "$flips" runs "$cases/garbled.log"
refuse runs_short bash "$flips" runs "$cases/short.log"
refuse runs_lost_q bash "$flips" runs "$cases/lost_q.log"
refuse_with runs_lost_q_status 1 bash "$flips" runs "$cases/lost_q.log"
refuse_with runs_undecided 3 bash "$flips" runs "$cases/undecided.log"
refuse_with runs_moving 3 bash "$flips" runs "$cases/moving.log"
refuse_with runs_early_undecided 3 bash "$flips" runs "$cases/early_undecided.log"
refuse_with runs_early_lost 1 bash "$flips" runs "$cases/early_lost.log"

# Keep the resolved runs of a log and list the unresolved ones
# moving.log's first run resolves and its second (-10.5 ps) has q0 moving after the early read.
refuse_with runs_mixed_status 3 bash "$flips" runs "$cases/moving.log" "$work/mixed.unresolved"
if [ "$(cat "$work/runs_mixed_status.out")" = "40 48.0000 00001111" ] && [ "$(cat "$work/mixed.unresolved")" = "-10.5" ]; then
    pass runs_mixed_lists
else
    fail runs_mixed_lists "printed $(tr '\n' ';' <"$work/runs_mixed_status.out"), listed $(tr '\n' ';' <"$work/mixed.unresolved" 2>/dev/null)"
fi
rm -f "$work/undecided.unresolved"
refuse_with runs_undecided_listed 3 bash "$flips" runs "$cases/undecided.log" "$work/undecided.unresolved"
if [ "$(cat "$work/undecided.unresolved" 2>/dev/null)" = "-10.5" ]; then
    pass runs_undecided_lists
else
    fail runs_undecided_lists "listed $(tr '\n' ';' <"$work/undecided.unresolved" 2>/dev/null)"
fi
refuse_with runs_garbled_status 1 bash "$flips" runs "$cases/garbled.log"
refuse runs_stop_before_sample bash "$flips" runs "$cases/early_stop.log"
refuse runs_stopped bash "$flips" runs "$cases/stopped.log"
refuse runs_none bash "$flips" runs "$cases/none.log"
refuse runs_missing bash "$flips" runs "$cases/no_such.log"

# Next round's offsets: one run a bracket middle, shared middles once, brackets within the resolution left
progress "listing the next round"
next_expected=$'0.000000\n16.000000\n32.000000\n64.000000'
expect next_brackets "$next_expected" bash "$flips" next "$cases/brackets.txt" 0.03125
expect next_reversed "$next_expected" bash "$flips" next "$cases/brackets_reversed.txt" 0.03125
refuse next_empty_bracket bash "$flips" next "$cases/brackets_empty.txt" 0.03125
refuse next_garbled bash "$flips" next "$cases/brackets_garbled.txt" 0.03125
refuse next_missing bash "$flips" next "$cases/no_such.txt" 0.03125
refuse next_zero_resolution bash "$flips" next "$cases/brackets.txt" 0

# Inner flops bracketed 0.25 ps either side of the line through flops 0 and 7 (2 ps plus 10 ps a flop), within
# their brackets only
progress "bracketing the inner flops"
predict_expected=$'11.750000\n12.250000\n21.750000\n32.250000\n41.750000\n42.250000\n51.750000\n52.250000'
expect predict_known "$predict_expected" bash "$flips" predict "$cases/predict.brackets" 0.25
expect predict_reversed "$predict_expected" bash "$flips" predict "$cases/predict_reversed.brackets" 0.25
refuse predict_seven bash "$flips" predict "$cases/predict_seven.brackets" 0.25
refuse predict_swapped_ends bash "$flips" predict "$cases/predict_swapped.brackets" 0.25
refuse predict_garbled bash "$flips" predict "$cases/predict_garbled.brackets" 0.25
refuse predict_zero_width bash "$flips" predict "$cases/predict.brackets" 0
refuse predict_missing bash "$flips" predict "$cases/no_such.brackets" 0.25

# Place each flip halfway between its bracket's pin offsets
progress "placing the flips"
expect place_known $'0 3.5000\n1 15.3500\n2 15.3500\n3 31.1000\n4 31.1000\n5 55.0000\n6 55.0000\n7 55.0000' \
    bash "$flips" place "$cases/place.runs" "$cases/place.brackets"
refuse place_seven bash "$flips" place "$cases/place.runs" "$cases/place_seven.brackets"
refuse place_no_run bash "$flips" place "$cases/place.runs" "$cases/place_norun.brackets"
refuse place_out_of_order bash "$flips" place "$cases/place_order.runs" "$cases/place.brackets"
refuse place_missing bash "$flips" place "$cases/no_such.runs" "$cases/place.brackets"

# Compare flips at two steps, the largest move in either order and with the lines shuffled
progress "comparing flips at two steps"
expect compare_halved $'flip0_move_ps = 0.0200\nflip1_move_ps = -0.0500\nflip2_move_ps = 0.0000\nflip3_move_ps = 0.0300\nflip4_move_ps = 0.0000\nflip5_move_ps = 0.0800\nflip6_move_ps = 0.0000\nflip7_move_ps = -0.0100\nflip_move_max_ps = 0.0800\nflip_move_flop = 5' \
    bash "$flips" compare "$cases/coarse.flips" "$cases/fine.flips" 0.1
expect compare_swapped $'flip0_move_ps = -0.0200\nflip1_move_ps = 0.0500\nflip2_move_ps = 0.0000\nflip3_move_ps = -0.0300\nflip4_move_ps = 0.0000\nflip5_move_ps = -0.0800\nflip6_move_ps = 0.0000\nflip7_move_ps = 0.0100\nflip_move_max_ps = 0.0800\nflip_move_flop = 5' \
    bash "$flips" compare "$cases/fine.flips" "$cases/coarse.flips" 0.1
expect compare_shuffled "$(bash "$flips" compare "$cases/coarse.flips" "$cases/fine.flips" 0.1 2>/dev/null)" \
    bash "$flips" compare "$cases/coarse.flips" "$cases/fine_shuffled.flips" 0.1
refuse compare_moved bash "$flips" compare "$cases/coarse.flips" "$cases/moved.flips" 0.1
refuse compare_moved_swapped bash "$flips" compare "$cases/moved.flips" "$cases/coarse.flips" 0.1
refuse compare_seven bash "$flips" compare "$cases/coarse.flips" "$cases/seven.flips" 0.1
refuse compare_garbled bash "$flips" compare "$cases/coarse.flips" "$cases/garbled.flips" 0.1
refuse compare_missing bash "$flips" compare "$cases/coarse.flips" "$cases/no_such.flips" 0.1
