#!/usr/bin/env bash
# TDC measurement suite
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
cases=tests/cases/tdc
bench=benches/tdc.sh
harness=build/tdc/tdc_decode_check.vvp
work=$(mktemp -d -t lasma_tdc.XXXXXX)
failed=0

progress() { echo "suite_tdc: $*" >&2; }
pass() { echo "PASS $1"; }
fail() {
    echo "FAIL $1"
    progress "$1: $2"
    failed=1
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

# The command must fail and print no figure
refuse() {
    local name=$1
    shift
    if "$@" >"$work/$name.out" 2>"$work/$name.err"; then
        fail "$name" "accepted bad input"
    elif grep -q ' = ' "$work/$name.out"; then
        fail "$name" "failed but printed a figure"
    else
        pass "$name"
    fi
}

# Decode a word file and run the sign check at lock 36 ps, period 4000 ps, span 36 ps, band 40 ps, tolerance 0.1 ps
sign_check() {
    vvp -n "$harness" +words="$1" +out="$work/decoded.txt" >"$work/vvp.log" 2>&1 || return 1
    bash "$bench" check "$work/decoded.txt" 36 4000 36 40 0.1
}

# check tools
for tool in iverilog vvp awk make; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        fail tools "$tool is not on PATH"
        exit 1
    fi
done

# build
progress "building the decode harness (work folder $work)"
if make -s tdc-decode >"$work/make.log" 2>&1 && [ -e "$harness" ]; then
    pass build
else
    cat "$work/make.log" >&2
    fail build "make tdc-decode failed"
    exit 1
fi

# generated case is current
progress "checking the generated sweep words"
if bash "$cases/make_good.sh" | cmp -s - "$cases/good.words"; then
    pass good_words_current
else
    fail good_words_current "good.words differs from make_good.sh output"
fi

# tap figures
progress "checking tap figures from flip points"
rising=$'tap_ps = 9.000\ntap_min_ps = 6.000\ntap_max_ps = 12.000\nlock_offset_ps = 30.000'
falling=$'tap_ps = 9.000\ntap_min_ps = 6.000\ntap_max_ps = 12.000\nlock_offset_ps = 42.000'
expect taps_rising "$rising" bash "$bench" taps "$cases/rising.flips"
expect taps_falling "$falling" bash "$bench" taps "$cases/falling.flips"
expect taps_shuffled "$rising" bash "$bench" taps "$cases/shuffled.flips"
refuse taps_short bash "$bench" taps "$cases/short.flips"
refuse taps_garbled bash "$bench" taps "$cases/garbled.flips"
refuse taps_missing bash "$bench" taps "$cases/no_such.flips"

# flip brackets
progress "checking flip brackets from runs"
expect brackets_monotonic $'0 -10 0\n1 0 10\n2 0 10\n3 10 20\n4 10 20\n5 20 30\n6 20 30\n7 30 40' \
    bash "$bench" brackets "$cases/monotonic.runs"
refuse brackets_nonmonotonic bash "$bench" brackets "$cases/nonmonotonic.runs"
refuse brackets_undecided bash "$bench" brackets "$cases/undecided.runs"

# sign check through the logic's decoder
progress "checking decoded signs over a reference period"
expect sign_good $'points = 99\nsign_errors = 0\nexempt = 10' sign_check "$cases/good.words"
expect sign_swapped $'points = 7\nsign_errors = 7\nexempt = 0' sign_check "$cases/swapped_sign.words"
expect sign_reversed $'points = 7\nsign_errors = 3\nexempt = 0' sign_check "$cases/reversed.words"
expect sign_wrong_side $'points = 6\nsign_errors = 2\nexempt = 0' sign_check "$cases/wrong_side.words"
expect sign_band $'points = 4\nsign_errors = 2\nexempt = 2' sign_check "$cases/band.words"
refuse sign_garbled sign_check "$cases/garbled.words"
refuse sign_missing sign_check "$cases/no_such.words"

# decoded lines the check must refuse or count
printf '10.000 1 0 0 -1\n20.000 1 0 0\n' >"$work/short_line.txt"
refuse check_short_line bash "$bench" check "$work/short_line.txt" 36 4000 36 40 0.1
printf '10.000 1 0 0 x\n40.000 1 0 0 1\n' >"$work/unknown.txt"
expect check_unknown $'points = 2\nsign_errors = 1\nexempt = 0' \
    bash "$bench" check "$work/unknown.txt" 36 4000 36 40 0.1
printf '30.000 1 0 0 0\n20.000 1 0 0 -2\n44.000 1 0 0 2\n' >"$work/even.txt"
expect check_even_codes $'points = 3\nsign_errors = 3\nexempt = 0' \
    bash "$bench" check "$work/even.txt" 36 4000 36 40 0.1
printf -- '-100.000 0 1 0 -4\n100.000 0 0 1 4\n-100.000 0 1 0 -9\n100.000 0 0 1 9\n' >"$work/saturated.txt"
expect check_saturated_codes $'points = 4\nsign_errors = 2\nexempt = 0' \
    bash "$bench" check "$work/saturated.txt" 36 4000 36 40 0.1
printf '36.050 1 0 0 -1\n35.950 1 0 0 1\n36.200 1 0 0 -1\n35.800 1 0 0 1\n36.000 1 0 0 3\n' >"$work/boundary.txt"
expect check_boundary $'points = 5\nsign_errors = 3\nexempt = 0' \
    bash "$bench" check "$work/boundary.txt" 36 4000 36 40 0.1
: >"$work/empty.txt"
refuse check_empty bash "$bench" check "$work/empty.txt" 36 4000 36 40 0.1

# bubbles
progress "checking the bubble count"
expect bubbles_one 'bubbles = 1' bash "$bench" bubbles "$cases/bubble.words"
expect bubbles_none 'bubbles = 0' bash "$bench" bubbles "$cases/good.words"

rm -rf "$work"
exit "$failed"
