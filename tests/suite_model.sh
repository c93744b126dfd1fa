#!/usr/bin/env bash
# Loop model tests
set -u
cd "$(dirname "$0")/.."

model=build/bin/lasma_model
known=tests/cases/model/known
work=build/model_suite
failures=0

progress() { echo "suite_model: $*" >&2; }
pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  progress "$1: $2"
  failures=$((failures + 1))
}

# Run the model, keeping stdout, stderr and status
run() {
  "$model" "$@" >"$work/out" 2>"$work/err"
  status=$?
}

# Build the model and its tests
progress "building lasma_model and lasma_model_test"
if ! make -s model-tools >&2; then
  echo "FAIL model_build"
  exit 1
fi
rm -rf "$work"
mkdir -p "$work"

# Run the known-answer tests
progress "running lasma_model_test"
build/bin/lasma_model_test >"$work/unit.out" 2>"$work/unit.err"
unit_status=$?
cat "$work/unit.err" >&2
unit_failed=0
while IFS= read -r line; do
  if [[ $line =~ ^(PASS|FAIL)\ [a-z0-9_]+$ ]]; then
    echo "$line"
    [[ $line == FAIL* ]] && unit_failed=1
  else
    fail model_test_output "unparsed line '$line'"
  fi
done <"$work/unit.out"
for name in linear_loop_bandwidth linear_loop_peaking ring_white_fm_jitter ring_white_fm_1mhz fit_sign_period \
  fit_sign_flips tone_transfer largest_both_orders tdc_falling_edge law_ring_capacitance_mack; do
  grep -qx "PASS $name\|FAIL $name" "$work/unit.out" || fail "$name" "lasma_model_test printed no result"
done
if [[ $unit_status != 0 && $unit_failed == 0 ]]; then
  fail model_test_exit "lasma_model_test exited with $unit_status and no FAIL line"
fi

# Check a good fit
progress "checking the command line"
run check --fit "$known/fit_tt_synthetic.txt"
if [[ $status == 0 ]] && grep -qx 'dco_fastest_ghz = 5.556' "$work/out" && grep -qx 'tdc_lock_offset_ps = 30.9' "$work/out"; then
  pass cli_check_good
else
  fail cli_check_good "exit $status: $(head -n 2 "$work/out" "$work/err" | tr '\n' ' ')"
fi

# Refuse bad fits with exit 1 and a reason
refuse() {
  local name=$1 expected=$2
  shift 2
  run "$@"
  if [[ $status == 1 ]] && grep -q -- "$expected" "$work/err" && [[ ! -s $work/out ]]; then
    pass "$name"
  else
    fail "$name" "exit $status, expected 1 with '$expected': $(head -n 1 "$work/err")"
  fi
}
refuse cli_fit_sign_period "period would fall" check --fit "$known/fit_sign_period.txt"
refuse cli_fit_sign_flips "flip points must increase" check --fit "$known/fit_sign_flips.txt"
refuse cli_fit_missing_key "missing key" lock --fit "$known/fit_missing_key.txt" --seed 1
refuse cli_fit_garbled "expected 'name value'" bandwidth --fit "$known/fit_garbled.txt" --seed 1
refuse cli_fit_absent "can't read fit file" jitter --fit "$work/no_such_fit.txt" --seed 1
refuse cli_no_seed "missing option --seed" figures --fit "$known/fit_tt_synthetic.txt"
refuse cli_bad_seed "bad value" lock --fit "$known/fit_tt_synthetic.txt" --seed 1.5
refuse cli_unknown_command "unknown command" wander --fit "$known/fit_tt_synthetic.txt" --seed 1
printf 'coarse 17\nmiddle 28\nfine 33\nfraction 0\nn 12\nkp 1.9\nki 0.03\nkp_small 0.9\nki_small\n' >"$work/garbled_preset.txt"
refuse cli_preset_garbled "expected 'name value'" step --fit "$known/fit_tt_synthetic.txt" \
  --preset "$work/garbled_preset.txt" --step-ps 0 --cycles 10

# Run a step from two taps late, noiseless
# The first sample is the preset's start, and the loop must pull the edge
# to flop 4's flip (30.9 ps) within 40 cycles and stay within a tap.
run step --fit "$known/fit_tt_synthetic.txt" --preset "$known/preset_tt_3ghz.txt" --step-ps 0 --cycles 60
if [[ $status != 0 ]]; then
  fail step_pull_in "exit $status: $(head -n 1 "$work/err")"
elif ! awk 'NF != 2 || $1 != NR - 1 || $2 !~ /^-?[0-9]+\.[0-9]+$/ { bad = 1 } END { exit bad || NR != 60 }' "$work/out"; then
  fail step_pull_in "step output is not 60 lines of 'cycle phase_error_ps'"
elif awk 'NR == 1 && ($2 < 47.5 || $2 > 47.7) { bad = 1 }
          NR > 40 && ($2 < 30.9 - 8.34 || $2 > 30.9 + 8.34) { bad = 1 } END { exit !bad }' "$work/out"; then
  fail step_pull_in "first sample not at 47.58 ps or the edge not pulled to 30.9 ps: $(sed -n '1p;41p;60p' "$work/out" | tr '\n' ' ')"
else
  pass step_pull_in
fi

# Step the reference late: the feedback edge reads early first
run step --fit "$known/fit_tt_synthetic.txt" --preset "$known/preset_tt_3ghz.txt" --step-ps 20 --cycles 4
if [[ $status == 0 ]] && awk 'NR == 2 { exit !($2 < 47.58 - 19 && $2 > 47.58 - 21.5) }' "$work/out"; then
  pass step_reference_late
else
  fail step_reference_late "second sample after a 20 ps late reference step: $(sed -n 2p "$work/out")"
fi

progress "$failures failures"
[[ $failures == 0 ]]
