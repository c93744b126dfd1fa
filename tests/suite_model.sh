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
  fit_sign_flips tone_transfer largest_both_orders tdc_falling_edge law_ring_capacitance_mack lock_worst_both_orders \
  lock_seed_spread_both_orders lock_state_cycles lock_state_cycles_cal_fail seed_list_empty seed_list_garbled; do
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
refuse cli_fit_missing_key "missing key" lock --fit "$known/fit_missing_key.txt" --lock-seeds 1
refuse cli_fit_garbled "expected 'name value'" bandwidth --fit "$known/fit_garbled.txt" --seed 1
refuse cli_fit_absent "can't read fit file" jitter --fit "$work/no_such_fit.txt" --seed 1
refuse cli_no_seed "missing option --seed" figures --fit "$known/fit_tt_synthetic.txt" --lock-seeds 1-64
refuse cli_bad_seed "bad value" jitter --fit "$known/fit_tt_synthetic.txt" --seed 1.5
refuse cli_no_lock_seeds "missing option --lock-seeds" figures --fit "$known/fit_tt_synthetic.txt" --seed 1
refuse cli_lock_one_seed "unknown option --seed" lock --fit "$known/fit_tt_synthetic.txt" --seed 1
refuse cli_lock_seeds_empty "bad seed list '': no seeds" lock --fit "$known/fit_tt_synthetic.txt" --lock-seeds ''
refuse cli_lock_seeds_garbled "bad seed list '1-64;': '64;' is not a seed" lock --fit "$known/fit_tt_synthetic.txt" \
  --lock-seeds '1-64;'
refuse cli_lock_seeds_twice "seed 2 given twice" figures --fit "$known/fit_tt_synthetic.txt" --seed 1 --lock-seeds 1-3,2
refuse cli_unknown_command "unknown command" wander --fit "$known/fit_tt_synthetic.txt" --seed 1
printf 'coarse 17\nmiddle 28\nfine 33\nfraction 0\nn 12\nkp 1.9\nki 0.03\nkp_small 0.9\nki_small\n' >"$work/garbled_preset.txt"
refuse cli_preset_garbled "expected 'name value'" step --fit "$known/fit_tt_synthetic.txt" \
  --preset "$work/garbled_preset.txt" --step-ps 0 --cycles 10

# The coarse search on the law alone visits the same codes as on the whole fit (ss, N = 14, seven visits)
law_keys='^(cu_coarse_ff|cb1_ff|c_mid_ff|cu_middle_ff|cb2_ff|c_fine_ff|cu_fine_ff|dco_k_ps_per_ff|dco_d_ff|dco_fit_points|dco_residual_pct) '
grep -E "$law_keys" tests/cases/model/fit_ss.txt >"$work/law_ss.txt"
run search --fit tests/cases/model/fit_ss.txt --n 14
cp "$work/out" "$work/search_fit.txt"
fit_status=$status
run search --law "$work/law_ss.txt" --n 14
if [[ $fit_status == 0 && $status == 0 ]] && cmp -s "$work/out" "$work/search_fit.txt" \
  && grep -qx 'coarse_visits = 7' "$work/out"; then
  pass search_law_alone
else
  fail search_law_alone "exit $fit_status and $status, or different visits: $(tr '\n' ' ' <"$work/out")"
fi
grep -v '^dco_d_ff ' "$work/law_ss.txt" >"$work/law_missing.txt"
refuse cli_law_missing_key "missing key 'dco_d_ff'" search --law "$work/law_missing.txt" --n 12
sed 's/^dco_k_ps_per_ff .*/dco_k_ps_per_ff -5.1/' "$work/law_ss.txt" >"$work/law_sign.txt"
refuse cli_law_sign "period would fall" search --law "$work/law_sign.txt" --n 12
{ cat "$work/law_ss.txt"; echo "tdc_flip0_ps 2.7"; } >"$work/law_extra.txt"
refuse cli_law_extra_key "unknown key" search --law "$work/law_extra.txt" --n 12

# The lock figures over three seeds are the worst of the three single-seed runs, and the worst run's state cycles add
# up to its lock time in reference cycles
progress "lock over seeds 1 to 3 on the ss fit, and each seed alone"
: >"$work/lock_each.txt"
for seed in 1 2 3; do
  run lock --fit tests/cases/model/fit_ss.txt --lock-seeds "$seed"
  [[ $status == 0 ]] || fail "lock_seed_$seed" "exit $status: $(tail -n 1 "$work/err")"
  awk -v s="$seed" '$1 == "lock_time_us" { print $3, s }' "$work/out" >>"$work/lock_each.txt"
done
sort -g -r -s -k1,1 "$work/lock_each.txt" | head -n 1 >"$work/lock_alone.txt"
run lock --fit tests/cases/model/fit_ss.txt --lock-seeds 1-3
read -r alone_us alone_seed <"$work/lock_alone.txt"
if [[ $status == 0 ]] && grep -qx "lock_time_us = $alone_us" "$work/out" && grep -qx 'lock_seeds = 3' "$work/out" \
  && grep -qx 'lock_runs = 240' "$work/out" && grep -qx "lock_worst_seed = $alone_seed" "$work/out" \
  && awk '$1 ~ /^lock_worst_(reset|coarse|middle|norm|track)_cycles$/ { cycles += $3; parts++ }
          $1 == "lock_time_us" { us = $3 } END { exit !(parts == 5 && cycles * 0.004 > us - 5e-4 && cycles * 0.004 < us + 5e-4) }' "$work/out"; then
  pass lock_seeds_worst
else
  fail lock_seeds_worst "alone $alone_us us on seed $alone_seed, together: $(grep '^lock_' "$work/out" | tr '\n' ' ')"
fi

# Scale the ss fit's DCO law
# usage: scaled_fit FACTOR OUT; k times FACTOR scales every period of the law by FACTOR
scaled_fit() {
  awk -v f="$1" '$1 == "dco_k_ps_per_ff" { printf "dco_k_ps_per_ff %.8f\n", $2 * f; next } { print }' \
    tests/cases/model/fit_ss.txt >"$2"
}

# A DCO that can't reach 2.5 GHz (the ss fit with its k doubled): no N locks, every run ends in cal_fail, lock time
# prints as the 10000-cycle limit (40 us) on both seeds, and bandwidth, peaking and jitter print nan, which no row
# accepts
scaled_fit 2 "$work/fit_slow.txt"
run figures --fit "$work/fit_slow.txt" --seed 1 --lock-seeds 1-2
if [[ $status != 0 ]]; then
  fail figures_unreachable "exit $status: $(tail -n 1 "$work/err")"
elif ! grep -qx 'lock_time_us = 40' "$work/out" || ! grep -qx 'lock_missed = 160' "$work/out" \
  || ! grep -qx 'lock_seed_median_us = 40' "$work/out" || ! grep -qx 'lock_late_seeds = 2' "$work/out"; then
  fail figures_unreachable "lock figures: $(grep '^lock_' "$work/out" | tr '\n' ' ')"
elif [[ $(grep -cxE '(bandwidth_mhz|peaking_db) = nan' "$work/out") != 10 ]] || ! grep -qx 'jitter_ps = nan' "$work/out" \
  || grep -qE '^(bandwidth_mhz|peaking_db|jitter_ps) = [0-9-]' "$work/out"; then
  fail figures_unreachable "bandwidth, peaking or jitter not nan: $(grep -E '^(bandwidth_mhz|peaking_db|jitter_ps) ' "$work/out" | tr '\n' ' ')"
else
  pass figures_unreachable
fi

# Each N that does not lock is reported once on stderr
for n in 10 11 12 13 14; do
  count=$(grep -c "bandwidth at N = $n not measured" "$work/err")
  if [[ $count != 1 ]]; then
    fail "bandwidth_unlocked_once_n$n" "reported $count times"
  else
    pass "bandwidth_unlocked_once_n$n"
  fi
done

# The worst lock time counts a missed N whether it comes last or first: the ss fit with k times 1.168 can't reach
# N = 14 (locks at 10 to 13), and with k times 0.35 it can't reach N = 10 (locks at 11 to 14)
for case in "1.168 14 16" "0.35 10 16"; do
  read -r factor missed_n missed <<<"$case"
  scaled_fit "$factor" "$work/fit_k$factor.txt"
  run lock --fit "$work/fit_k$factor.txt" --lock-seeds 1
  if [[ $status == 0 ]] && grep -qx 'lock_time_us = 40' "$work/out" && grep -qx "lock_worst_n = $missed_n" "$work/out" \
    && grep -qx "lock_missed = $missed" "$work/out" && grep -qE '^lock_time_n12_us = [0-9.]+$' "$work/out" \
    && awk '$1 == "lock_time_n12_us" { exit !($3 < 40) }' "$work/out"; then
    pass "lock_worst_missed_n$missed_n"
  else
    fail "lock_worst_missed_n$missed_n" "exit $status: $(grep '^lock_' "$work/out" | tr '\n' ' ')"
  fi
done

# A low DCO gain slows NORM's legs: the ss fit with k times 0.42, far outside the corners, locks at every N, with
# NORM's longest run over 224 cycles and within its limit of 384
scaled_fit 0.42 "$work/fit_k0.42.txt"
run lock --fit "$work/fit_k0.42.txt" --lock-seeds 1
if [[ $status == 0 ]] && grep -qx 'lock_missed = 0' "$work/out" \
  && awk '$1 == "lock_longest_norm_cycles" { found = 1; bad = !($3 > 224 && $3 <= 384) }
          $1 ~ /^lock_time_n1[0-4]_us$/ { times++; if (!($3 < 4)) bad = 1 }
          END { exit !(found && times == 5 && !bad) }' "$work/out"; then
  pass lock_low_gain_norm
else
  fail lock_low_gain_norm "exit $status: $(grep -E '^lock_(missed|longest_norm_cycles|time_n1[0-4]_us) ' "$work/out" | tr '\n' ' ')"
fi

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

# A noiseless fit (the loop bench's): the step response is the same as on the whole fit, the figures refuse it, and a
# fit that leaves out some noise keys but not all is refused by the step too
noise_keys='^(dco_noise_hz|dco_white_dbc_hz|dco_flicker_corner_hz|refrx_jitter_ps|tdc_jitter_ps|retime_jitter_ps) '
grep -vE "$noise_keys" "$known/fit_tt_synthetic.txt" >"$work/noiseless_fit.txt"
grep -v '^tdc_jitter_ps ' "$known/fit_tt_synthetic.txt" >"$work/part_noise_fit.txt"
run step --fit "$known/fit_tt_synthetic.txt" --preset "$known/preset_tt_3ghz.txt" --step-ps 0 --cycles 20
cp "$work/out" "$work/whole_step.txt"
run step --fit "$work/noiseless_fit.txt" --preset "$known/preset_tt_3ghz.txt" --step-ps 0 --cycles 20
if [[ $status == 0 ]] && [[ -s $work/out ]] && cmp -s "$work/out" "$work/whole_step.txt" \
  && [[ $(grep -cE "$noise_keys" "$work/noiseless_fit.txt") == 0 ]]; then
  pass step_noiseless_fit
else
  fail step_noiseless_fit "exit $status, or the step on the noiseless fit differs from the whole fit's"
fi
refuse figures_noiseless_fit "missing key 'dco_noise_hz'" lock --fit "$work/noiseless_fit.txt" --lock-seeds 1
refuse step_part_noise_fit "missing key 'tdc_jitter_ps'" step --fit "$work/part_noise_fit.txt" \
  --preset "$known/preset_tt_3ghz.txt" --step-ps 0 --cycles 4

# Trace one lock run: consecutive cycles whose states come in the sequencer's order, lock on the last line alone, and
# codes that end at N times the reference (3.0 GHz at N = 12) by the law
progress "trace and spectrum"
run trace --fit "$known/fit_tt_synthetic.txt" --n 12 --seed 1
if [[ $status != 0 ]]; then
  fail trace_lock_order "exit $status: $(tail -n 1 "$work/err")"
elif awk 'BEGIN { order["reset"] = 0; order["coarse"] = 1; order["middle"] = 2; order["norm"] = 3; order["track"] = 4 }
    /^#/ { next }
    $1 == "cycle" { header = 1; next }
    { rows++
      if (NF != 8 || !($3 in order) || $1 != rows || (rows > 1 && order[$3] < last)) bad = 1
      if ($7 != (rows == total ? 1 : 0) && $7 == 1) early = 1
      last = order[$3]; lock = $7; state = $3; ghz = $8 }
    END { exit !(bad || early || !header || lock != 1 || state != "track" || ghz < 2.985 || ghz > 3.015) }' \
    total="$(grep -c '^[0-9]' "$work/out")" "$work/out"; then
  fail trace_lock_order "states out of order, lock before the end or codes off 3.0 GHz: $(grep -v '^#' "$work/out" | awk '{ print $3 }' | uniq | tr '\n' ' ')$(tail -n 1 "$work/out")"
else
  pass trace_lock_order
fi
refuse trace_fit_absent "can't read fit file" trace --fit "$work/no_such_fit.txt" --n 12 --seed 1
refuse trace_fit_garbled "expected 'name value'" trace --fit "$known/fit_garbled.txt" --n 12 --seed 1
refuse trace_bad_n "bad value" trace --fit "$known/fit_tt_synthetic.txt" --n 16 --seed 1

# Spectrum at N = 12: each column's power over its bands equals the printed jitter of the same run, within 0.2%
# L(f) = (2 pi f0)^2 S_x / 2, so S_x = 2 L / (2 pi f0)^2 in ps^2/Hz with f0 from the header.
run jitter --fit "$known/fit_tt_synthetic.txt" --seed 1
cp "$work/out" "$work/jitter_seed1.txt"
jitter_status=$status
run spectrum --fit "$known/fit_tt_synthetic.txt" --n 12 --seed 1
cp "$work/out" "$work/spectrum_n12.txt"
band_jitter() {
  awk -v column="$2" -v low="${3:-0}" -v high="${4:-1e300}" '
    /^# lasma_model spectrum/ { for (i = 1; i <= NF; i++) if ($i == "at") f0 = $(i + 1) }
    /^#/ { next }
    $1 == "low_hz" { for (i = 1; i <= NF; i++) if ($i == column) c = i; next }
    c && $1 >= low && $2 <= high { w = 2 * 3.14159265358979 * f0 * 1e-12; p += 2 * 10 ^ ($c / 10) / (w * w) * ($2 - $1) }
    END { if (!c || !f0) exit 1; printf "%.6g\n", sqrt(p) }' "$1"
}
spectrum_failed=""
for column in total dco_white dco_flicker refrx tdc retime; do
  name=jitter_n12_${column}_ps
  [[ $column == total ]] && name=jitter_n12_ps
  printed=$(awk -v k="$name" '$1 == k { print $3 }' "$work/jitter_seed1.txt")
  integral=$(band_jitter "$work/spectrum_n12.txt" "$column")
  awk -v a="$printed" -v b="$integral" 'BEGIN { exit !(a > 0 && b > 0.998 * a && b < 1.002 * a) }' \
    || spectrum_failed+="$column ${integral:-none} against ${printed:-none} ps; "
done
if [[ $status == 0 && $jitter_status == 0 && -z $spectrum_failed ]]; then
  pass spectrum_integral
else
  fail spectrum_integral "exit $status and $jitter_status: $spectrum_failed"
fi

# Above five times the bandwidth (20 to 100 MHz) the loop leaves each source alone, so the sources' powers, each less
# the run with no source, plus that run, add up to the total within 10%. Below the bandwidth each source alone runs
# the loop at a gain of its own, and they do not add.
sum_ratio=$(
  for column in total dco_white dco_flicker refrx tdc retime none; do
    band_jitter "$work/spectrum_n12.txt" "$column" 20e6 100e6
  done | awk '{ p[NR] = $1 * $1 } END { if (NR != 7) exit 1; printf "%.4f\n", (p[2] + p[3] + p[4] + p[5] + p[6] - 4 * p[7]) / p[1] }')
if [[ $status == 0 ]] && awk -v r="$sum_ratio" 'BEGIN { exit !(r > 0.9 && r < 1.1) }'; then
  pass spectrum_sources_sum
else
  fail spectrum_sources_sum "sources against the total from 20 to 100 MHz: ${sum_ratio:-not read}"
fi
refuse spectrum_fit_absent "can't read fit file" spectrum --fit "$work/no_such_fit.txt" --n 12 --seed 1
refuse spectrum_fit_garbled "expected 'name value'" spectrum --fit "$known/fit_garbled.txt" --n 12 --seed 1
refuse spectrum_fit_missing_key "missing key" spectrum --fit "$known/fit_missing_key.txt" --n 12 --seed 1

progress "$failures failures"
[[ $failures == 0 ]]
