#!/usr/bin/env bash
# Measurement program tests
set -u
cd "$(dirname "$0")/.."

meas=build/bin/lasma_meas
cases=build/meas/cases
errors_file=build/meas/last_errors
failures=0
q=q0,q1,q2,q3,q4,q5,q6,q7

# Build the program and its inputs
echo "suite_meas: building lasma_meas and the case generator" >&2
if ! make -s meas meas-cases >&2; then
  echo "FAIL meas_build"
  exit 1
fi
rm -rf "$cases"
mkdir -p "$cases"
if ! build/meas/generate_cases "$cases"; then
  echo "FAIL meas_generate_cases"
  exit 1
fi

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1${2:+ ($2)}"
  failures=$((failures + 1))
}

# Run the program, keeping stdout, stderr and status
run() {
  output=$("$meas" "$@" 2>"$errors_file")
  status=$?
}

# Print one figure of the last output
value_of() {
  awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 { print $3; found = 1 } END { exit !found }' <<<"$output"
}

# Compare numbers with awk
within() { awk -v v="$1" -v e="$2" -v t="$3" 'BEGIN { d = v - e; if (d < 0) d = -d; exit !(d <= t) }'; }
below() { awk -v v="$1" -v l="$2" 'BEGIN { exit !(v < l) }'; }

# Check figures: name:expected:tolerance, name<limit, or !name for a figure that must be absent
expect() {
  local name=$1 checks=$2
  shift 2
  run "$@"
  if [ "$status" -ne 0 ]; then
    fail "$name" "exit $status: $(head -n 1 "$errors_file")"
    return
  fi
  local check figure expected tolerance value
  for check in $checks; do
    case $check in
      !*)
        if value_of "${check#!}" >/dev/null; then
          fail "$name" "${check#!} printed"
          return
        fi
        ;;
      *"<"*)
        figure=${check%%<*}
        if ! value=$(value_of "$figure"); then
          fail "$name" "no $figure"
          return
        fi
        if ! below "$value" "${check#*<}"; then
          fail "$name" "$figure = $value, expected below ${check#*<}"
          return
        fi
        ;;
      *)
        IFS=: read -r figure expected tolerance <<<"$check"
        if ! value=$(value_of "$figure"); then
          fail "$name" "no $figure"
          return
        fi
        if ! within "$value" "$expected" "$tolerance"; then
          fail "$name" "$figure = $value, expected $expected within $tolerance"
          return
        fi
        ;;
    esac
  done
  pass "$name"
}

# Check a list of bare numbers, one a line, in order
expect_list() {
  local name=$1 expected=$2 tolerance=$3
  shift 3
  run "$@"
  if [ "$status" -ne 0 ]; then
    fail "$name" "exit $status: $(head -n 1 "$errors_file")"
    return
  fi
  local got
  got=$(tr '\n' ' ' <<<"$output")
  read -r -a values <<<"$got"
  read -r -a wanted <<<"$expected"
  if [ "${#values[@]}" -ne "${#wanted[@]}" ]; then
    fail "$name" "got '$got', expected '$expected'"
    return
  fi
  local i
  for i in "${!wanted[@]}"; do
    if ! within "${values[$i]}" "${wanted[$i]}" "$tolerance"; then
      fail "$name" "got '$got', expected '$expected'"
      return
    fi
  done
  pass "$name"
}

# Check exact output lines
expect_lines() {
  local name=$1 expected=$2
  shift 2
  run "$@"
  if [ "$status" -ne 0 ]; then
    fail "$name" "exit $status: $(head -n 1 "$errors_file")"
    return
  fi
  if [ "$output" != "$expected" ]; then
    fail "$name" "got '$output'"
    return
  fi
  pass "$name"
}

# Check a refusal: the given exit status, a message and no figure
refuse_with() {
  local wanted=$1 name=$2
  shift 2
  run "$@"
  if [ "$status" -ne "$wanted" ]; then
    fail "$name" "exit $status, $wanted expected"
    return
  fi
  if [ -n "$output" ]; then
    fail "$name" "printed '$(head -n 1 <<<"$output")'"
    return
  fi
  if [ ! -s "$errors_file" ]; then
    fail "$name" "no message on stderr"
    return
  fi
  pass "$name"
}
refuse() { refuse_with 1 "$@"; }

# Make broken copies of a waveform
spoil() {
  local good=$1 stem=$2
  awk 'NR == 20 { $2 = "0.35q" } { print }' "$good" >"$cases/$stem.garbled"
  awk 'NR == 20 { $2 = "nan" } { print }' "$good" >"$cases/$stem.nan"
  awk 'NR == 20 { $NF = "" } { print }' "$good" >"$cases/$stem.short_row"
  awk 'NR == 20 { held = $0; next } NR == 21 { print; print held; next } { print }' "$good" >"$cases/$stem.time_order"
  head -n 6 "$good" >"$cases/$stem.truncated"
  head -n 1 "$good" >"$cases/$stem.header_only"
}
for stem in clock3g edges sweep delay spacing duty power spur_2ps lock_clean settle_in divider; do
  spoil "$cases/$stem.wave" "$stem"
done

echo "suite_meas: edges" >&2
expect_list edges_rising "1.1e-9 3.3e-9 5.5e-9" 1e-16 \
  edges --wave "$cases/edges.wave" --signal clk --vth 0.35
expect_list edges_falling_window "4.4e-9 6.6e-9" 1e-16 \
  edges --wave "$cases/edges.wave" --signal clk --vth 0.35 --fall --from 3e-9 --to 7e-9
expect_list edges_quarter_threshold_rising "1.09e-9 3.29e-9 5.49e-9" 1e-16 \
  edges --wave "$cases/edges.wave" --signal clk --vth 0.175
expect_list edges_quarter_threshold_falling "2.21e-9 4.41e-9 6.61e-9" 1e-16 \
  edges --wave "$cases/edges.wave" --signal clk --vth 0.175 --fall
refuse edges_no_crossing edges --wave "$cases/edges.wave" --signal clk --vth 0.35 --from 1.5e-9 --to 2e-9
refuse edges_missing_file edges --wave "$cases/none.wave" --signal clk --vth 0.35
refuse edges_garbled edges --wave "$cases/edges.garbled" --signal clk --vth 0.35
refuse edges_nan edges --wave "$cases/edges.nan" --signal clk --vth 0.35
refuse edges_short_row edges --wave "$cases/edges.short_row" --signal clk --vth 0.35
refuse edges_time_not_increasing edges --wave "$cases/edges.time_order" --signal clk --vth 0.35
refuse edges_missing_column edges --wave "$cases/edges.wave" --signal 'v(clk)' --vth 0.35
refuse edges_too_short edges --wave "$cases/edges.truncated" --signal clk --vth 0.35
refuse edges_header_only edges --wave "$cases/edges.header_only" --signal clk --vth 0.35
refuse_with 2 edges_no_threshold edges --wave "$cases/edges.wave" --signal clk

echo "suite_meas: freq" >&2
expect freq_3g_square "freq_hz:3.0e9:3.0e5" freq --wave "$cases/clock3g.wave" --signal p0 --vth 0.35
expect freq_3g_sine "freq_hz:3.0e9:3.0e5" freq --wave "$cases/clock3g.wave" --signal 'v(xdut.p0)' --vth 0.35
expect freq_window_first_half "freq_hz:2.5e9:2.5e5" freq --wave "$cases/sweep.wave" --signal out --vth 0.35 --from 1e-9 --to 19e-9
expect freq_window_second_half "freq_hz:3.5e9:3.5e5" freq --wave "$cases/sweep.wave" --signal out --vth 0.35 --from 21e-9 --to 39e-9
refuse freq_two_crossings freq --wave "$cases/sweep.wave" --signal out --vth 0.35 --from 21e-9 --to 21.5e-9
refuse freq_window_past_end freq --wave "$cases/sweep.wave" --signal out --vth 0.35 --from 21e-9 --to 50e-9
refuse freq_missing_file freq --wave "$cases/none.wave" --signal p0 --vth 0.35
refuse freq_garbled freq --wave "$cases/clock3g.garbled" --signal p0 --vth 0.35
refuse freq_missing_column freq --wave "$cases/clock3g.wave" --signal p1 --vth 0.35
refuse freq_too_short freq --wave "$cases/clock3g.truncated" --signal p0 --vth 0.35

echo "suite_meas: windows" >&2
expect_lines windows_schedule "c10 m32 2500000000
c20 m32 f5 3500000000" windows --wave "$cases/sweep.wave" --signal out --vth 0.35 --schedule "$cases/sweep.schedule"
expect_lines windows_order_kept "high 3500000000
low 2500000000" windows --wave "$cases/sweep.wave" --signal out --vth 0.35 --schedule "$cases/sweep_swapped.schedule"
refuse windows_missing_file windows --wave "$cases/none.wave" --signal out --vth 0.35 --schedule "$cases/sweep.schedule"
refuse windows_missing_schedule windows --wave "$cases/sweep.wave" --signal out --vth 0.35 --schedule "$cases/none.schedule"
refuse windows_garbled windows --wave "$cases/sweep.garbled" --signal out --vth 0.35 --schedule "$cases/sweep.schedule"
refuse windows_garbled_schedule windows --wave "$cases/sweep.wave" --signal out --vth 0.35 --schedule "$cases/sweep_garbled.schedule"
refuse windows_schedule_without_label windows --wave "$cases/sweep.wave" --signal out --vth 0.35 --schedule "$cases/sweep_label.schedule"
refuse windows_missing_column windows --wave "$cases/sweep.wave" --signal p0 --vth 0.35 --schedule "$cases/sweep.schedule"
refuse windows_too_short windows --wave "$cases/sweep.wave" --signal out --vth 0.35 --schedule "$cases/sweep_short.schedule"

echo "suite_meas: delay" >&2
expect delay_rise_to_rise "delay_s:30e-12:1e-16 delay_min_s:20e-12:1e-16 delay_max_s:40e-12:1e-16 delay_count:20:0" \
  delay --wave "$cases/delay.wave" --from-signal a --to-signal b --vth 0.35
expect delay_fall_to_fall "delay_s:70e-12:1e-16 delay_min_s:70e-12:1e-16 delay_max_s:70e-12:1e-16" \
  delay --wave "$cases/delay.wave" --from-signal a --to-signal b --vth 0.35 --from-fall --to-fall
expect delay_rise_to_fall "delay_s:570e-12:1e-16" \
  delay --wave "$cases/delay.wave" --from-signal a --to-signal b --vth 0.35 --to-fall
expect delay_reversed "delay_s:970e-12:1e-16 delay_min_s:960e-12:1e-16 delay_max_s:980e-12:1e-16 delay_count:18:0" \
  delay --wave "$cases/delay.wave" --from-signal b --to-signal a --vth 0.35 --to 18e-9
refuse delay_missing_file delay --wave "$cases/none.wave" --from-signal a --to-signal b --vth 0.35
refuse delay_garbled delay --wave "$cases/delay.garbled" --from-signal a --to-signal b --vth 0.35
refuse delay_missing_column delay --wave "$cases/delay.wave" --from-signal a --to-signal c --vth 0.35
refuse delay_too_short delay --wave "$cases/delay.truncated" --from-signal a --to-signal b --vth 0.35

echo "suite_meas: spacing" >&2
# 3.5 GHz clocks: a quarter period is 71.428571 ps
spacing_args=(--wave "$cases/spacing.wave" --vth 0.35)
expect spacing_lagging "period_ps:285.714286:1e-5 spacing_ps:74.428571:1e-5 error_ps:3:1e-6 abs_error_ps:3:1e-6 spacing_count:21:0" \
  spacing "${spacing_args[@]}" --from-signal clk0 --to-signal clk90
expect spacing_alternating "spacing_min_ps:73.428571:1e-5 spacing_max_ps:75.428571:1e-5 error_ps:2.952381:1e-5" \
  spacing "${spacing_args[@]}" --from-signal clk0 --to-signal clk90_alternating
expect spacing_window "error_ps:3:1e-6 spacing_count:4:0" \
  spacing "${spacing_args[@]}" --from-signal clk0 --to-signal clk90 --from 2e-9 --to 3e-9
expect spacing_leading "spacing_ps:-74.428571:1e-5 error_ps:-145.857143:1e-5 abs_error_ps:145.857143:1e-5" \
  spacing "${spacing_args[@]}" --from-signal clk0 --to-signal clk90_leading
expect spacing_signals_swapped "spacing_ps:-74.428571:1e-5 error_ps:-145.857143:1e-5" \
  spacing "${spacing_args[@]}" --from-signal clk90 --to-signal clk0
refuse spacing_other_rate spacing "${spacing_args[@]}" --from-signal clk0 --to-signal slow
refuse spacing_too_few_cycles spacing "${spacing_args[@]}" --from-signal clk0 --to-signal clk90 --from 2e-9 --to 2.5e-9
refuse spacing_missing_file spacing --wave "$cases/none.wave" --vth 0.35 --from-signal clk0 --to-signal clk90
refuse spacing_garbled spacing --wave "$cases/spacing.garbled" --vth 0.35 --from-signal clk0 --to-signal clk90
refuse spacing_nan spacing --wave "$cases/spacing.nan" --vth 0.35 --from-signal clk0 --to-signal clk90
refuse spacing_missing_column spacing "${spacing_args[@]}" --from-signal clk0 --to-signal 'v(clk90)'
refuse spacing_too_short spacing --wave "$cases/spacing.truncated" --vth 0.35 --from-signal clk0 --to-signal clk90
refuse_with 2 spacing_no_threshold spacing --wave "$cases/spacing.wave" --from-signal clk0 --to-signal clk90

echo "suite_meas: duty" >&2
expect duty_40 "duty_pct:40:0.01 duty_cycles:9:0" duty --wave "$cases/duty.wave" --signal d40 --vth 0.35
expect duty_60 "duty_pct:60:0.01" duty --wave "$cases/duty.wave" --signal d60 --vth 0.35
expect duty_whole_cycles "duty_pct:40:0.01 duty_cycles:4:0" duty --wave "$cases/duty.wave" --signal d40 --vth 0.35 --from 0.3e-9 --to 5.3e-9
refuse duty_missing_file duty --wave "$cases/none.wave" --signal d40 --vth 0.35
refuse duty_garbled duty --wave "$cases/duty.garbled" --signal d40 --vth 0.35
refuse duty_missing_column duty --wave "$cases/duty.wave" --signal d50 --vth 0.35
refuse duty_too_short duty --wave "$cases/duty.truncated" --signal d40 --vth 0.35

echo "suite_meas: power" >&2
expect power_constant "power_mw:1.4:1e-9" power --wave "$cases/power.wave" --supply 'i(vdd):0.7' --from 0 --to 10e-9
expect power_two_supplies "power_mw:3.8:1e-9" \
  power --wave "$cases/power.wave" --supply 'i(vdd):0.7' --supply '-i(vdda):0.8' --from 1e-9 --to 9e-9
expect power_ramp_uneven_steps "power_mw:1.0:1e-9" power --wave "$cases/power.wave" --supply iramp:0.5 --from 0 --to 10e-9
expect power_ramp_window "power_mw:0.5:1e-9" power --wave "$cases/power.wave" --supply iramp:0.5 --from 1e-9 --to 4e-9
expect power_sign_kept "power_mw:-0.7:1e-9" power --wave "$cases/power.wave" --supply ineg:0.7 --from 1e-9 --to 4e-9
refuse power_missing_file power --wave "$cases/none.wave" --supply 'i(vdd):0.7' --from 0 --to 10e-9
refuse power_garbled power --wave "$cases/power.garbled" --supply 'i(vdd):0.7' --from 0 --to 10e-9
refuse power_missing_column power --wave "$cases/power.wave" --supply 'i(vdd):0.7' --supply 'i(vddx):0.7' --from 0 --to 10e-9
refuse power_too_short power --wave "$cases/power.truncated" --supply 'i(vdd):0.7' --from 0 --to 10e-9
refuse_with 2 power_no_window power --wave "$cases/power.wave" --supply 'i(vdd):0.7'

echo "suite_meas: dco and nearest" >&2
dco_figures="fmin_ghz:2.164288:1e-9 fmax_ghz:3.8:1e-9 coarse_overlap_mhz:-1.5:1e-6 middle_overlap_mhz:-0.5:1e-6 coarse_near:30:0"
expect dco_worst_at_high_codes "$dco_figures middle_near:20:0 fine_step_khz:120:1e-6" \
  dco --table "$cases/dco_high.table" --target 3027.3e6
expect dco_worst_at_low_codes "$dco_figures middle_near:6:0 fine_step_khz:106:1e-6" \
  dco --table "$cases/dco_low.table" --target 3027.3e6
expect dco_partial "fmin_ghz:2.164288:1e-9 coarse_overlap_mhz:-1.5:1e-6 coarse_near:30:0 !middle_overlap_mhz !fine_step_khz" \
  dco --table "$cases/dco_coarse_only.table" --target 3027.3e6 --partial
refuse dco_too_short dco --table "$cases/dco_coarse_only.table" --target 3027.3e6
refuse dco_missing_file dco --table "$cases/none.table" --target 3027.3e6
refuse dco_garbled dco --table "$cases/dco_garbled.table" --target 3027.3e6
refuse dco_missing_column dco --table "$cases/dco_three_fields.table" --target 3027.3e6
refuse dco_row_twice dco --table "$cases/dco_twice.table" --target 3027.3e6
refuse dco_code_out_of_range dco --table "$cases/dco_range.table" --target 3027.3e6
# Place targets 9 and 16 MHz from coarse midpoints 3021.894 and 2996.894 MHz
expect nearest_coarse_lower "code:30:0" nearest --table "$cases/dco_high.table" --target 3012.894e6 --bank coarse
expect nearest_coarse_upper "code:31:0" nearest --table "$cases/dco_high.table" --target 3005.894e6 --bank coarse
# Place targets 0.08 and 0.15 MHz below middle midpoint 3027.401 MHz, 0.2315 MHz above code 21
expect nearest_middle_lower "code:20:0" nearest --table "$cases/dco_high.table" --target 3027.321e6 --bank middle
expect nearest_middle_upper "code:21:0" nearest --table "$cases/dco_high.table" --target 3027.251e6 --bank middle
expect nearest_middle_given_coarse "code:21:0" \
  nearest --table "$cases/dco_high.table" --target 3027.251e6 --bank middle --coarse 30
refuse nearest_missing_file nearest --table "$cases/none.table" --target 3.0e9 --bank coarse
refuse nearest_garbled nearest --table "$cases/dco_garbled.table" --target 3.0e9 --bank coarse
refuse nearest_missing_column nearest --table "$cases/dco_three_fields.table" --target 3.0e9 --bank coarse
refuse nearest_too_short nearest --table "$cases/dco_coarse_only.table" --target 3.0e9 --bank middle
refuse nearest_coarse_without_rows nearest --table "$cases/dco_high.table" --target 3.0e9 --bank middle --coarse 29

echo "suite_meas: spur" >&2
spur_args=(--signal p0 --vth 0.35 --fref 250e6 --cycles 8)
expect spur_2ps "spur_dbc:-34.5:0.3 spur_edges:96:0" spur --wave "$cases/spur_2ps.wave" "${spur_args[@]}"
expect spur_4ps "spur_dbc:-28.5:0.3" spur --wave "$cases/spur_4ps.wave" "${spur_args[@]}"
run spur --wave "$cases/spur_2ps.wave" "${spur_args[@]}"
spur_small=$(value_of spur_dbc)
run spur --wave "$cases/spur_4ps.wave" "${spur_args[@]}"
spur_large=$(value_of spur_dbc)
if [ -n "$spur_small" ] && [ -n "$spur_large" ] &&
  within "$(awk -v a="$spur_large" -v b="$spur_small" 'BEGIN { print a - b }')" 6.02 0.1; then
  pass spur_4ps_six_db_above_2ps
else
  fail spur_4ps_six_db_above_2ps "2 ps '$spur_small', 4 ps '$spur_large'"
fi
expect spur_phase_ramp "spur_dbc<-100" spur --wave "$cases/spur_ramp.wave" "${spur_args[@]}"
expect spur_ramp_with_modulation "spur_dbc:-34.5:0.3" spur --wave "$cases/spur_trend.wave" "${spur_args[@]}"
refuse spur_fewer_periods spur --wave "$cases/spur_short.wave" "${spur_args[@]}"
refuse spur_missing_file spur --wave "$cases/none.wave" "${spur_args[@]}"
refuse spur_garbled spur --wave "$cases/spur_2ps.garbled" "${spur_args[@]}"
refuse spur_missing_column spur --wave "$cases/spur_2ps.wave" --signal p90 --vth 0.35 --fref 250e6 --cycles 8
refuse spur_too_short spur --wave "$cases/spur_2ps.truncated" "${spur_args[@]}"

echo "suite_meas: lock" >&2
lock_args=(--dco 'v(xdut.p0)' --ref ref --fb fb --q "$q" --vth 0.35 --n 12)
expect lock_clean "locked:1:0 count_ok:1:0 range_ok:1:0 shrink_ok:1:0 cycles:12:0 e_first_ps:160:1e-6 e_last_ps:100.1306:1e-3" \
  lock --wave "$cases/lock_clean.wave" "${lock_args[@]}" --step-sign +1
expect lock_extra_dco_edge "locked:0:0 count_ok:0:0 range_ok:1:0 shrink_ok:1:0" \
  lock --wave "$cases/lock_extra.wave" "${lock_args[@]}" --step-sign +1
expect lock_word_out_of_range "locked:0:0 count_ok:1:0 range_ok:0:0 shrink_ok:1:0" \
  lock --wave "$cases/lock_late.wave" "${lock_args[@]}" --step-sign +1
expect lock_error_grows "locked:0:0 count_ok:1:0 range_ok:1:0 shrink_ok:0:0 e_first_ps:100:1e-6" \
  lock --wave "$cases/lock_grow.wave" "${lock_args[@]}" --step-sign +1
expect lock_wrong_step_sign "locked:0:0 shrink_ok:0:0" \
  lock --wave "$cases/lock_clean.wave" "${lock_args[@]}" --step-sign -1
expect lock_wrong_ratio "locked:0:0 count_ok:0:0" \
  lock --wave "$cases/lock_clean.wave" --dco 'v(xdut.p0)' --ref ref --fb fb --q "$q" --vth 0.35 --n 13 --step-sign +1
refuse lock_missing_file lock --wave "$cases/none.wave" "${lock_args[@]}" --step-sign +1
refuse lock_garbled lock --wave "$cases/lock_clean.garbled" "${lock_args[@]}" --step-sign +1
refuse lock_missing_column lock --wave "$cases/lock_clean.wave" --dco 'v(xdut.p0)' --ref ref --fb fb \
  --q q0,q1,q2,q3,q4,q5,q6,q8 --vth 0.35 --n 12 --step-sign +1
refuse lock_too_short lock --wave "$cases/lock_short.wave" "${lock_args[@]}" --step-sign +1
refuse_with 2 lock_bad_step_sign lock --wave "$cases/lock_clean.wave" "${lock_args[@]}" --step-sign 2

echo "suite_meas: settle" >&2
settle_args=(--ref ref --fb fb --q "$q" --vth 0.35 --n 12 --fref 250e6 --cycles 8)
expect settle_inside "locked:1:0 freq_error_pct:0.05:1e-6 out_of_range:0:0 dco_freq_hz:3.0015e9:1" \
  settle --wave "$cases/settle_in.wave" "${settle_args[@]}"
expect settle_fast "locked:0:0 freq_error_pct:0.2:1e-6 out_of_range:0:0" \
  settle --wave "$cases/settle_fast.wave" "${settle_args[@]}"
expect settle_slow "locked:0:0 freq_error_pct:-0.2:1e-6 out_of_range:0:0" \
  settle --wave "$cases/settle_slow.wave" "${settle_args[@]}"
expect settle_word_out_of_range "locked:0:0 freq_error_pct:0:1e-6 out_of_range:1:0" \
  settle --wave "$cases/settle_late.wave" "${settle_args[@]}"
expect settle_word_before_window "locked:1:0 out_of_range:0:0" \
  settle --wave "$cases/settle_early_word.wave" "${settle_args[@]}"
refuse settle_missing_file settle --wave "$cases/none.wave" "${settle_args[@]}"
refuse settle_garbled settle --wave "$cases/settle_in.garbled" "${settle_args[@]}"
refuse settle_missing_column settle --wave "$cases/settle_in.wave" --ref ref_clk --fb fb --q "$q" --vth 0.35 --n 12 \
  --fref 250e6 --cycles 8
refuse settle_too_short settle --wave "$cases/settle_in.truncated" "${settle_args[@]}"
refuse settle_fewer_periods settle --wave "$cases/settle_in.wave" --ref ref --fb fb --q "$q" --vth 0.35 --n 12 \
  --fref 250e6 --cycles 20

echo "suite_meas: compare" >&2
compare_inputs=tests/cases/meas/compare
compare_cases=build/meas/compare
rm -rf "$compare_cases"
if bash "$compare_inputs/make_waves.sh" "$compare_cases"; then
  pass compare_generate
else
  fail compare_generate
fi
spoil "$compare_cases/step.wave" compare_step
compare_args=(--ref ref_clk --fb fb_clk --vth 0.35 --offset-ps 30 --step-ps 16)
compare() { local model=$1 wave=$2; shift 2; echo compare --model "$compare_inputs/$model.model" --wave "$compare_cases/$wave.wave" "$@"; }
# Offsets of 16 16 12 8 5 3 2 1 0.5 -0.5 ps after the 30 ps lock offset, ten cycles, on a 16 ps step
expect compare_known_answer "model_error_pct:0:1e-6 compared_cycles:10:0 first_error_ps:16:1e-6" \
  $(compare exact step) "${compare_args[@]}"
expect compare_one_cycle_off "model_error_pct:12.5:1e-6 worst_cycle:4:0" $(compare one_off step) "${compare_args[@]}"
expect compare_lines_in_any_order "model_error_pct:12.5:1e-6 worst_cycle:4:0" $(compare shuffled step) "${compare_args[@]}"
expect compare_worst_early "model_error_pct:18.75:1e-6 worst_cycle:2:0" $(compare worst_early step) "${compare_args[@]}"
expect compare_worst_late "model_error_pct:18.75:1e-6 worst_cycle:7:0" $(compare worst_late step) "${compare_args[@]}"
expect compare_model_doubled "model_error_pct:100:1e-6" $(compare double step) "${compare_args[@]}"
expect compare_model_sign_swapped "model_error_pct:200:1e-6" $(compare negated step) "${compare_args[@]}"
expect compare_transistor_doubled "model_error_pct:100:1e-6 first_error_ps:32:1e-6" \
  $(compare exact step_double) "${compare_args[@]}"
expect compare_step_doubled "model_error_pct:6.25:1e-6" $(compare one_off step) --ref ref_clk --fb fb_clk --vth 0.35 \
  --offset-ps 30 --step-ps 32
refuse compare_signals_swapped $(compare exact step) --ref fb_clk --fb ref_clk --vth 0.35 --offset-ps 30 --step-ps 16
expect compare_offset_off "model_error_pct:25:1e-6 first_error_ps:20:1e-6" $(compare exact step) \
  --ref ref_clk --fb fb_clk --vth 0.35 --offset-ps 26 --step-ps 16
run $(compare one_off step) "${compare_args[@]}" --table "$compare_cases/table.txt"
if [ "$status" -eq 0 ] && grep -q '^4 5 7$' "$compare_cases/table.txt" && [ "$(grep -vc '^#' "$compare_cases/table.txt")" -eq 10 ]; then
  pass compare_table
else
  fail compare_table "exit $status"
fi
refuse compare_missing_model $(compare none step) "${compare_args[@]}"
refuse compare_missing_wave $(compare exact none) "${compare_args[@]}"
refuse compare_model_too_short $(compare short step) "${compare_args[@]}"
refuse compare_model_garbled $(compare garbled step) "${compare_args[@]}"
refuse compare_model_cycle_twice $(compare twice step) "${compare_args[@]}"
refuse compare_model_three_fields $(compare three_fields step) "${compare_args[@]}"
refuse compare_model_negative_cycle $(compare negative step) "${compare_args[@]}"
refuse compare_model_empty $(compare empty step) "${compare_args[@]}"
refuse compare_feedback_edge_missing $(compare exact step_gap) "${compare_args[@]}"
refuse compare_wave_garbled compare --model "$compare_inputs/exact.model" --wave "$cases/compare_step.garbled" "${compare_args[@]}"
refuse compare_wave_nan compare --model "$compare_inputs/exact.model" --wave "$cases/compare_step.nan" "${compare_args[@]}"
refuse compare_wave_short_row compare --model "$compare_inputs/exact.model" --wave "$cases/compare_step.short_row" "${compare_args[@]}"
refuse compare_wave_too_short compare --model "$compare_inputs/exact.model" --wave "$cases/compare_step.truncated" "${compare_args[@]}"
refuse compare_missing_column $(compare exact step) --ref ref_clk --fb v\(fb_clk\) --vth 0.35 --offset-ps 30 --step-ps 16
refuse_with 2 compare_zero_step $(compare exact step) --ref ref_clk --fb fb_clk --vth 0.35 --offset-ps 30 --step-ps 0
refuse_with 2 compare_no_offset $(compare exact step) --ref ref_clk --fb fb_clk --vth 0.35 --step-ps 16

echo "suite_meas: model bench inputs" >&2
model_cases=$cases/model
if ! bash tests/cases/meas/model/make_cases.sh "$model_cases"; then
  echo "FAIL model_make_cases"
  failures=$((failures + 1))
fi
model_banks=tests/cases/meas/model/banks.inc

echo "suite_meas: dcolaw" >&2
# Bank values as tools/mack sizes them: steps equal the weights, fixed loads 32.87 and 193.71 fF
law_args=(--banks "$model_banks" --cscale 1 --wscale 1)
expect dcolaw_banks "cu_coarse_ff:4.36:1e-6 cb1_ff:104:1e-9 c_mid_ff:32.87:0.01 cu_middle_ff:0.55053:1e-5 cb2_ff:48:1e-9 c_fine_ff:193.71:0.01 cu_fine_ff:0.93168:1e-5" \
  dcolaw --table "$model_cases/law.table" "${law_args[@]}"
expect dcolaw_known_law "dco_k_ps_per_ff:1.9:0.001 dco_d_ff:42:0.04 dco_fit_points:9:0 dco_residual_pct<0.01" \
  dcolaw --table "$model_cases/law.table" "${law_args[@]}"
expect dcolaw_cscale_applied "cb1_ff:119.6:1e-9 cb2_ff:55.2:1e-9" \
  dcolaw --table "$model_cases/law.table" --banks "$model_banks" --cscale 1.15 --wscale 1
run dcolaw --table "$model_cases/law_bump_first.table" "${law_args[@]}"
law_first=$(value_of dco_residual_pct)
run dcolaw --table "$model_cases/law_bump_last.table" "${law_args[@]}"
law_last=$(value_of dco_residual_pct)
if [ -n "$law_first" ] && [ -n "$law_last" ] && within "$law_first" "$law_last" 1e-9 &&
  within "$law_first" 0.65 0.35; then
  pass dcolaw_residual_either_order
else
  fail dcolaw_residual_either_order "bumped first '$law_first', last '$law_last'"
fi
expect dcolaw_target_on_codes "coarse:20:0 middle:32:0 fine:32:0 freq_hz:$(cat "$model_cases/law_fit_target.txt"):1" \
  dcolaw --fit "$model_cases/law_fit.txt" --target "$(cat "$model_cases/law_fit_target.txt")"
# A fine code near 3 GHz moves the law by about 151 kHz, a coarse code by about 75 MHz
expect dcolaw_target_gains "freq_hz:3.0e9:8e4 hz_per_fine:-151e3:3e3 hz_per_coarse:-75e6:3e6" \
  dcolaw --fit "$model_cases/law_fit.txt" --target 3.0e9
refuse dcolaw_target_out_of_range dcolaw --fit "$model_cases/law_fit.txt" --target 9e9
refuse dcolaw_fit_missing_key dcolaw --fit "$model_cases/law_fit_missing.txt" --target 3.0e9
refuse dcolaw_five_points dcolaw --table "$model_cases/law_five.table" "${law_args[@]}"
refuse dcolaw_garbled dcolaw --table "$model_cases/law_garbled.table" "${law_args[@]}"
refuse dcolaw_code_set_twice dcolaw --table "$model_cases/law_twice.table" "${law_args[@]}"
refuse dcolaw_missing_table dcolaw --table "$model_cases/none.table" "${law_args[@]}"
refuse dcolaw_missing_banks dcolaw --table "$model_cases/law.table" --banks "$model_cases/none.inc" --cscale 1 --wscale 1
refuse_with 2 dcolaw_mixed_modes dcolaw --table "$model_cases/law.table" "${law_args[@]}" --target 3e9
read -r codes_hz codes_fine codes_middle <"$model_cases/law_fit_codes.txt"
expect dcolaw_given_codes "coarse:20:0 middle:31:0 fine:40:0 freq_hz:$codes_hz:1 hz_per_fine:$codes_fine:1 hz_per_middle:$codes_middle:1" \
  dcolaw --fit "$model_cases/law_fit.txt" --codes 20,31,40
refuse dcolaw_codes_missing_key dcolaw --fit "$model_cases/law_fit_missing.txt" --codes 20,31,40
refuse_with 2 dcolaw_codes_two_codes dcolaw --fit "$model_cases/law_fit.txt" --codes 20,31
refuse_with 2 dcolaw_codes_out_of_range dcolaw --fit "$model_cases/law_fit.txt" --codes 20,64,40
refuse_with 2 dcolaw_codes_garbled dcolaw --fit "$model_cases/law_fit.txt" --codes 20,3x,40
refuse_with 2 dcolaw_codes_and_target dcolaw --fit "$model_cases/law_fit.txt" --codes 20,31,40 --target 3e9

echo "suite_meas: isf" >&2
# h(x) = 1e13 (0.2 + cos 2 pi x) rad/C: rms 7.348e12, mean 2.0e12
isf_args=(--signal probe --vth 0 --settle 0.5)
expect isf_one_fc "isf_kicks:24:0 isf_freq_hz:3.0e9:1e3 isf_rms_rad_per_c:7.348e12:7e10 isf_dc_rad_per_c:2.0e12:4e10 isf_residual_ps<0.001" \
  isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/kicks_1fc.txt" --out "$model_cases/isf_1fc.txt" "${isf_args[@]}"
expect isf_two_fc_reversed "isf_kicks:24:0 isf_rms_rad_per_c:7.348e12:7e10 isf_dc_rad_per_c:2.0e12:4e10" \
  isf --wave "$model_cases/kick_2fc.wave" --kicks "$model_cases/kicks_2fc_reversed.txt" --out "$model_cases/isf_2fc.txt" "${isf_args[@]}"
expect isf_two_signals "isf_kicks:24:0 isf_rms_rad_per_c:7.348e12:7e10 isf_dc_rad_per_c:2.0e12:4e10" \
  isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/kicks_1fc.txt" --out "$model_cases/isf_two.txt" \
  --signal probe,lagging --vth 0 --settle 0.5
if awk '!/^#/ { n++; if ($1 < 0.02 && ($2 < 1.15e13 || $2 > 1.25e13)) bad = 1 } END { exit !(n == 24 && !bad) }' \
  "$model_cases/isf_1fc.txt" 2>/dev/null; then
  pass isf_table_written
else
  fail isf_table_written "$model_cases/isf_1fc.txt"
fi
refuse isf_phase_gap isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/kicks_half.txt" --out "$model_cases/isf_half.txt" "${isf_args[@]}"
refuse isf_no_settled_crossing isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/kicks_1fc.txt" --out "$model_cases/isf_x.txt" \
  --signal probe --vth 0 --settle 1.0
refuse isf_window_before_last_kick isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/kicks_1fc.txt" \
  --out "$model_cases/isf_x.txt" "${isf_args[@]}" --to 8e-9
refuse isf_garbled_kicks isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/kicks_garbled.txt" --out "$model_cases/isf_x.txt" "${isf_args[@]}"
refuse isf_garbled_wave isf --wave "$model_cases/kick_garbled.wave" --kicks "$model_cases/kicks_1fc.txt" --out "$model_cases/isf_x.txt" "${isf_args[@]}"
refuse isf_missing_kicks isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/none.txt" --out "$model_cases/isf_x.txt" "${isf_args[@]}"
refuse isf_missing_column isf --wave "$model_cases/kick_1fc.wave" --kicks "$model_cases/kicks_1fc.txt" --out "$model_cases/isf_x.txt" \
  --signal p0 --vth 0 --settle 0.5

echo "suite_meas: cycle" >&2
expect_list cycle_cosine "0 1 0.25 0 0.5 -1 0.75 0" 1e-4 \
  cycle --wave "$model_cases/cycle.wave" --signal probe --vth 0 --columns cosine --points 4
refuse cycle_no_whole_cycle cycle --wave "$model_cases/cycle.wave" --signal probe --vth 0 --columns cosine --points 4 --before 0.5e-9
refuse cycle_missing_column cycle --wave "$model_cases/cycle.wave" --signal probe --vth 0 --columns sine --points 4
refuse_with 2 cycle_one_point cycle --wave "$model_cases/cycle.wave" --signal probe --vth 0 --columns cosine --points 1

echo "suite_meas: ringnoise" >&2
# 8 nodes of white 2e-22 A^2/Hz through h0 = 1e13 rad/C: L(1 MHz) = 10 log10(8 A0 h0^2 0.54 / (2 (2 pi 1e6)^2))
# Each group's flicker sees only its half cycle of the ISF, so the corner is 1 MHz (0.1625^2 + 0.0375^2) / 0.54,
# where one lumped source would give 1 MHz 0.04 / 0.54.
ring_args=(--isf "$model_cases/ring.isf" --groups n,p --nodes 8)
expect ringnoise_known "dco_white_dbc_hz:-89.609:0.01 dco_flicker_corner_hz:51550:100 noise_points:16:0 node_white_a2_per_hz:2e-22:1e-26 node_flicker_corner_hz:1e6:100" \
  ringnoise --spectra "$model_cases/ring_spectra.txt" "${ring_args[@]}"
expect ringnoise_reversed "dco_white_dbc_hz:-89.609:0.01 dco_flicker_corner_hz:51550:100" \
  ringnoise --spectra "$model_cases/ring_spectra_reversed.txt" "${ring_args[@]}"
expect ringnoise_one_node "dco_white_dbc_hz:-98.640:0.01 dco_flicker_corner_hz:51550:100" \
  ringnoise --spectra "$model_cases/ring_spectra.txt" --isf "$model_cases/ring.isf" --groups n,p --nodes 1
refuse ringnoise_few_points ringnoise --spectra "$model_cases/ring_spectra_few.txt" "${ring_args[@]}"
refuse ringnoise_garbled_spectrum ringnoise --spectra "$model_cases/ring_spectra_garbled.txt" "${ring_args[@]}"
refuse ringnoise_missing_spectrum ringnoise --spectra "$model_cases/ring_spectra_missing.txt" "${ring_args[@]}"
refuse ringnoise_missing_group ringnoise --spectra "$model_cases/ring_spectra.txt" --isf "$model_cases/ring.isf" --groups n,q --nodes 8
refuse ringnoise_missing_isf ringnoise --spectra "$model_cases/ring_spectra.txt" --isf "$model_cases/none.isf" --groups n,p --nodes 8

# Group bank is coupled as through a capacitor: read at the carrier it adds 8 h0^2 0.5 S(3 GHz) = the white of n and
# p, so L rises 3.01 dB and the corner halves, while a fit over the sweep reads it as nothing. Through the ISF with a
# second harmonic it gives 8 h0^2 (0.5 S(3 GHz) + 0.125 S(6 GHz)), S(6 GHz) = 3.885 S(3 GHz), -86.662 dBc/Hz.
coupled_args=(--spectra "$model_cases/ring_coupled.txt" --isf "$model_cases/ring.isf" --nodes 8 --carrier 3e9)
expect ringnoise_coupled_at_carrier "dco_white_dbc_hz:-86.599:0.01 dco_flicker_corner_hz:25775:100 node_white_a2_per_hz:4e-22:1e-24 noise_harmonics:7:0 bank_white_share_pct:50:0.1 bank_flicker_share_pct:0:0" \
  ringnoise "${coupled_args[@]}" --groups n,p,bank --harmonic-groups bank --band 1e3:1e9 --total total
expect ringnoise_coupled_fitted "dco_white_dbc_hz:-89.609:0.01 bank_white_share_pct<0.001" \
  ringnoise --spectra "$model_cases/ring_coupled.txt" --isf "$model_cases/ring.isf" --nodes 8 --groups n,p,bank
expect ringnoise_second_harmonic "dco_white_dbc_hz:-86.662:0.01 dco_flicker_corner_hz:0:0 node_white_a2_per_hz:3.2e-22:1e-24" \
  ringnoise --spectra "$model_cases/ring_coupled.txt" --isf "$model_cases/ring_second.isf" --nodes 8 --carrier 3e9 \
  --groups bank --harmonic-groups bank
expect ringnoise_white_at_carrier "dco_white_dbc_hz:-89.609:0.01" \
  ringnoise "${coupled_args[@]}" --groups flat --harmonic-groups flat
refuse ringnoise_group_left_out ringnoise "${coupled_args[@]}" --groups n,p --harmonic-groups p --total total
refuse ringnoise_group_twice ringnoise "${coupled_args[@]}" --groups n,p,bank,bank_again --harmonic-groups bank --total total
refuse ringnoise_missing_total ringnoise "${coupled_args[@]}" --groups n,p,bank --harmonic-groups bank --total sum
refuse ringnoise_sweep_below_harmonics ringnoise --spectra "$model_cases/ring_spectra.txt" --isf "$model_cases/ring.isf" \
  --nodes 8 --groups n,p --harmonic-groups p --carrier 3e9
refuse ringnoise_still_rising ringnoise "${coupled_args[@]}" --groups rising --harmonic-groups rising
expect ringnoise_faint_rising "dco_white_dbc_hz:-86.599:0.01 faint_white_share_pct<0.001" \
  ringnoise "${coupled_args[@]}" --groups n,p,bank,faint --harmonic-groups bank,faint --band 1e3:1e9 --total total_faint
refuse ringnoise_rising_with_total ringnoise "${coupled_args[@]}" --groups n,p,bank,rising --harmonic-groups bank,rising \
  --band 1e3:1e9 --total total_rising
refuse ringnoise_garbled_coupled ringnoise --spectra "$model_cases/ring_coupled_garbled.txt" --isf "$model_cases/ring.isf" \
  --nodes 8 --carrier 3e9 --groups bank --harmonic-groups bank
refuse_with 2 ringnoise_harmonic_without_carrier ringnoise --spectra "$model_cases/ring_coupled.txt" \
  --isf "$model_cases/ring.isf" --nodes 8 --groups bank --harmonic-groups bank
refuse_with 2 ringnoise_harmonic_not_a_group ringnoise "${coupled_args[@]}" --groups n,p --harmonic-groups bank

echo "suite_meas: ringnoise by device" >&2
# The same n and p as one column each, named by their instance: the corner of the two half-cycle sources, 51550 Hz.
# Lumped into one column they would cancel in the ISF's mean, 1 MHz 0.04 / 0.54 = 74074 Hz.
expect ringnoise_sources_by_instance "dco_white_dbc_hz:-89.609:0.01 dco_flicker_corner_hz:51550:100 inv_white_share_pct:100:0.001 inv_flicker_share_pct:100:0.001 inv_sources:2:0 quiet_silent:1:0 !quiet_white_share_pct" \
  ringnoise --spectra "$model_cases/ring_sources.txt" --isf "$model_cases/ring.isf" --nodes 8 --every-column --by-instance \
  --drop-silent --total total
expect ringnoise_lumped_inverter "dco_white_dbc_hz:-89.609:0.01 dco_flicker_corner_hz:74074:100" \
  ringnoise --spectra "$model_cases/ring_lumped.txt" --isf "$model_cases/ring.isf" --nodes 8 --groups lumped
expect ringnoise_sources_by_column "inv.n_flicker_share_pct:94.90:0.01 inv.p_flicker_share_pct:5.10:0.01 quiet.n_silent:1:0 !total_white_share_pct" \
  ringnoise --spectra "$model_cases/ring_sources.txt" --isf "$model_cases/ring.isf" --nodes 8 --every-column --drop-silent \
  --total total
refuse_with 2 ringnoise_every_column_without_total ringnoise --spectra "$model_cases/ring_sources.txt" \
  --isf "$model_cases/ring.isf" --nodes 8 --every-column --drop-silent
refuse ringnoise_silent_kept ringnoise --spectra "$model_cases/ring_sources.txt" --isf "$model_cases/ring.isf" --nodes 8 \
  --every-column --total total
refuse ringnoise_sources_garbled ringnoise --spectra "$model_cases/ring_sources_garbled.txt" --isf "$model_cases/ring.isf" \
  --nodes 8 --every-column --drop-silent --total total
refuse ringnoise_sources_missing ringnoise --spectra "$model_cases/ring_sources_missing.txt" --isf "$model_cases/ring.isf" \
  --nodes 8 --every-column --drop-silent --total total
refuse_with 2 ringnoise_groups_and_every_column ringnoise --spectra "$model_cases/ring_sources.txt" \
  --isf "$model_cases/ring.isf" --nodes 8 --every-column --groups inv.n --total total

# The bank rises about 100 times over the band's top decade and n, p and flat not at all, so a rise of 2 reads the
# bank at the harmonics, as naming it does, in either order of the groups; a rise of 200 fits it as the others
rise_args=("${coupled_args[@]}" --band 1e3:1e9 --total total)
expect ringnoise_rise_picks_bank "dco_white_dbc_hz:-86.599:0.01 dco_flicker_corner_hz:25775:100 bank_at_harmonics:1:0 n_at_harmonics:0:0 p_at_harmonics:0:0 bank_top_decade_rise:99.89:0.01" \
  ringnoise "${rise_args[@]}" --groups n,p,bank --harmonic-rise 2
expect ringnoise_rise_picks_bank_reversed "dco_white_dbc_hz:-86.599:0.01 dco_flicker_corner_hz:25775:100 bank_at_harmonics:1:0" \
  ringnoise "${rise_args[@]}" --groups bank,p,n --harmonic-rise 2
expect ringnoise_rise_above_bank "dco_white_dbc_hz:-89.609:0.01 bank_at_harmonics:0:0 bank_white_share_pct<0.001" \
  ringnoise "${rise_args[@]}" --groups n,p,bank --harmonic-rise 200
expect ringnoise_rise_flat "dco_white_dbc_hz:-89.609:0.01 flat_at_harmonics:0:0" \
  ringnoise "${coupled_args[@]}" --band 1e3:1e9 --groups flat --harmonic-rise 2

# The faint group ends at about 1.1e-9 of the total, so a faint share of 1e-10 refuses its rise and 1e-8 bounds it
refuse ringnoise_faint_share_tight ringnoise "${coupled_args[@]}" --groups n,p,bank,faint --harmonic-groups bank,faint \
  --band 1e3:1e9 --total total_faint --faint-share 1e-10
expect ringnoise_faint_share_loose "dco_white_dbc_hz:-86.599:0.01" ringnoise "${coupled_args[@]}" --groups n,p,bank,faint \
  --harmonic-groups bank,faint --band 1e3:1e9 --total total_faint --faint-share 1e-8
refuse ringnoise_rise_garbled ringnoise --spectra "$model_cases/ring_coupled_garbled.txt" --isf "$model_cases/ring.isf" \
  --nodes 8 --carrier 3e9 --band 1e3:1e9 --groups bank --harmonic-rise 2
refuse_with 2 ringnoise_rise_at_one ringnoise "${rise_args[@]}" --groups n,p,bank --harmonic-rise 1
refuse_with 2 ringnoise_rise_without_band ringnoise "${coupled_args[@]}" --groups n,p,bank --harmonic-rise 2
refuse_with 2 ringnoise_rise_and_named ringnoise "${rise_args[@]}" --groups n,p,bank --harmonic-rise 2 --harmonic-groups bank
refuse_with 2 ringnoise_faint_share_without_total ringnoise "${coupled_args[@]}" --band 1e3:1e9 --groups n,p,bank \
  --harmonic-groups bank --faint-share 1e-3

echo "suite_meas: noisegroups" >&2
# tests/cases/meas/noisegroups/plot.noiseplot, an ASCII raw file: x1.nn's parts sum to 4.0102e-20 and 1.0204e-22 at
# 1 kHz and 1 GHz, counting both copies of its twice-named parts, and x2's two resistors to 8e-23; the own lines
# (9e-18, 7e-18) are left out
group_inputs=tests/cases/meas/noisegroups
group_check() {
  local name=$1 table=$2 expected=$3
  if awk -v want="$expected" '
      BEGIN { n = split(want, w, " ") }
      { for (i = 1; i <= NF; i++) got[++m] = $i }
      END {
        if (m != n) exit 1
        for (i = 1; i <= n; i++) {
          if (w[i] ~ /^[0-9.e+-]+$/) { d = got[i] - w[i]; if (d < 0) d = -d; if (d > 1e-6 * w[i]) exit 1 }
          else if (got[i] != w[i]) exit 1
        }
      }' "$table"; then
    pass "$name"
  else
    fail "$name" "$table"
  fi
}
group_figures="groups:2:0 devices:3:0 parts:8:0 parts_named_twice:2:0 own_lines_left_out:2:0 largest_total_error<1e-9"
groups_table="frequency x1 x2 total 1e3 4.0102e-20 8e-23 4.0182e-20 1e9 1.0204e-22 8e-23 1.8204e-22"
sources_table="frequency x1.nn x2.r2_thermal x2.x_a%y.r1 total 1e3 4.0102e-20 5e-23 3e-23 4.0182e-20 1e9 1.0204e-22 5e-23 3e-23 1.8204e-22"
expect noisegroups_known "$group_figures" noisegroups --raw "$group_inputs/plot.noiseplot" --instance xdut \
  --out "$cases/plot.groups" --sources "$cases/plot.sources"
group_check noisegroups_known_groups "$cases/plot.groups" "$groups_table"
group_check noisegroups_known_sources "$cases/plot.sources" "$sources_table"
expect noisegroups_reversed "$group_figures" noisegroups --raw "$group_inputs/reversed.noiseplot" --instance xdut \
  --out "$cases/reversed.groups" --sources "$cases/reversed.sources"
group_check noisegroups_reversed_groups "$cases/reversed.groups" "$groups_table"
group_check noisegroups_reversed_sources "$cases/reversed.sources" "$sources_table"

# A total 1% high at either point
raw_variant() { awk "$2" "$group_inputs/plot.noiseplot" >"$cases/plot_$1.raw"; echo "$cases/plot_$1.raw"; }
expect noisegroups_total_off_first "largest_total_error:0.00990099:1e-7" noisegroups --instance xdut --out "$cases/x.groups" \
  --raw "$(raw_variant off_first '/^Values:/ { v = 1 } v && ++k == 14 { $1 = sprintf("%.10e", 1.01 * $1) } { print }')"
expect noisegroups_total_off_last "largest_total_error:0.00990099:1e-7" noisegroups --instance xdut --out "$cases/x.groups" \
  --raw "$(raw_variant off_last '/^Values:/ { v = 1 } v && ++k == 27 { $1 = sprintf("%.10e", 1.01 * $1) } { print }')"

# Broken plots
refuse noisegroups_garbled noisegroups --instance xdut --out "$cases/x.groups" \
  --raw "$(raw_variant garbled '/^Values:/ { v = 1 } v && ++k == 5 { $1 = $1 "x" } { print }')"
refuse noisegroups_short noisegroups --instance xdut --out "$cases/x.groups" --raw "$(raw_variant short 'NR < 30')"
refuse noisegroups_not_noise noisegroups --instance xdut --out "$cases/x.groups" \
  --raw "$(raw_variant not_noise '{ sub(/onoise_r\.xdut\.x2\.r2_thermal/, "v(out)") } { print }')"
refuse noisegroups_no_total noisegroups --instance xdut --out "$cases/x.groups" \
  --raw "$(raw_variant no_total '{ sub(/\tonoise_spectrum/, "\tonoise_n.xdut.x3.nn_id") } { print }')"
refuse noisegroups_complex noisegroups --instance xdut --out "$cases/x.groups" \
  --raw "$(raw_variant complex '{ sub(/^Flags: real/, "Flags: complex") } { print }')"
refuse noisegroups_outside_instance noisegroups --raw "$group_inputs/plot.noiseplot" --instance xother --out "$cases/x.groups"
refuse noisegroups_missing noisegroups --raw "$group_inputs/none.noiseplot" --instance xdut --out "$cases/x.groups"
refuse_with 2 noisegroups_dotted_instance noisegroups --raw "$group_inputs/plot.noiseplot" --instance xdut.x1 --out "$cases/x.groups"

echo "suite_meas: mismatch" >&2
# tests/cases/meas/mismatch/units.sp: inverters of 4 units of 8 fins, 8 units of 4 fins and 4 fingers of 8 fins, and a
# cell whose fins an instance sets. Under the rule (56.6 mV / sqrt(nfin), at least 20 mV) the three inverters'
# fin-weighted mean offsets have a sigma of 56.6 / sqrt(32) = 10.006 mV; under a flat 20 mV the units have 10.0 and
# 7.071 mV. The copy expands each finger into a transistor of its own.
mismatch_inputs=tests/cases/meas/mismatch
units=$mismatch_inputs/units.sp
rule=(--per-fin-mv 56.6 --floor-mv 20)
flat=(--per-fin-mv 0 --floor-mv 20)
expect mismatch_one_fin "sigma_mv:56.6:1e-9" mismatch "${rule[@]}" --fins 1
expect mismatch_two_fins "sigma_mv:40.0222:0.0001" mismatch "${rule[@]}" --fins 2
expect mismatch_eight_fins "sigma_mv:20.0111:0.0001" mismatch "${rule[@]}" --fins 8
expect mismatch_sixteen_fins "sigma_mv:20:1e-9" mismatch "${rule[@]}" --fins 16
expect mismatch_flat "sigma_mv:20:1e-9" mismatch "${flat[@]}" --fins 1
refuse_with 2 mismatch_zero_fins mismatch "${rule[@]}" --fins 0
refuse_with 2 mismatch_negative_rule mismatch --per-fin-mv -56.6 --floor-mv 20 --fins 1
refuse_with 2 mismatch_two_modes mismatch "${rule[@]}" --fins 1 --netlist "$units" --out "$cases/x.sp"
refuse_with 2 mismatch_zero_without_listings mismatch "${rule[@]}" --fins 1 --zero "$units"

# Copy the netlist by each rule
expect mismatch_netlist "devices:7:0 parameter_devices:1:0 finger_devices:2:0 finger_transistors:8:0" \
  mismatch "${rule[@]}" --netlist "$units" --out "$cases/units_rule.sp"
if [ "$(grep -c '^+ delvtrand={agauss(0,mismatch_sigma(4),1)}$' "$cases/units_rule.sp")" -eq 2 ] &&
  grep -q '^+ delvtrand={agauss(0,mismatch_sigma(nf),1)}$' "$cases/units_rule.sp" &&
  [ "$(grep -c '^N[np]_f[0-3] y a v[sd][sd] v[sd][sd] [np]mos_slvt nfin=8$' "$cases/units_rule.sp")" -eq 8 ] &&
  [ "$(grep -c 'nf=4' "$cases/units_rule.sp")" -eq 0 ] &&
  grep -q '^\.func mismatch_sigma(fins) {mismatch_scale\*max(0\.0566/sqrt(fins),0\.02)}$' "$cases/units_rule.sp"; then
  pass mismatch_netlist_file
else
  fail mismatch_netlist_file "$cases/units_rule.sp"
fi
expect mismatch_netlist_flat "devices:7:0" mismatch "${flat[@]}" --netlist "$units" --out "$cases/units_flat.sp"

# Broken netlists
units_variant() { sed "$2" "$units" >"$cases/units_$1.sp"; echo "$cases/units_$1.sp"; }
netlist_refusal() {
  refuse "mismatch_$1" mismatch "${rule[@]}" --netlist "$(units_variant "$1" "$2")" --out "$cases/units_out.sp"
}
netlist_refusal no_nfin '/^+ nfin=4$/d'
netlist_refusal garbled_nfin 's/^Nn y a vss vss nmos_slvt nfin=8$/Nn y a vss vss nmos_slvt nfin=8x/'
netlist_refusal zero_nfin 's/nfin=8$/nfin=0/'
netlist_refusal open_brace 's/nfin={nf}/nfin={nf/'
netlist_refusal empty_braces 's/nfin={nf}/nfin={}/'
netlist_refusal bare_name 's/nfin={nf}/nfin=nf/'
netlist_refusal nfin_twice 's/nfin=8$/nfin=8 nfin=2/'
netlist_refusal device_multiplier 's/nfin={nf}/nfin={nf} m=2/'
netlist_refusal fraction_fingers 's/^Nn y a vss vss nmos_slvt nfin=8 nf=4$/Nn y a vss vss nmos_slvt nfin=8 nf=2.5/'
netlist_refusal expression_fingers 's/^Np y a vdd vdd pmos_slvt nfin=8 nf=4$/Np y a vdd vdd pmos_slvt nfin=8 nf={k}/'
netlist_refusal zero_fingers 's/^Nn y a vss vss nmos_slvt nfin=8 nf=4$/Nn y a vss vss nmos_slvt nfin=8 nf=0/'
netlist_refusal instance_multiplier 's/^X3 a y vdd vss unit8$/& m=2/'
netlist_refusal already_drawn 's/nfin={nf}/nfin={nf} delvtrand=0.01/'
netlist_refusal no_model 's/ nmos_rvt nfin={nf}/ nfin={nf}/'
netlist_refusal includes '1a .include other.sp'
netlist_refusal no_transistors '/^N/d'
refuse mismatch_missing_netlist mismatch "${rule[@]}" --netlist "$cases/none.sp" --out "$cases/units_out.sp"

# List the draws of the inverters and the cells for a set of seeds
# usage: mismatch_listings NAME COPY SEED..., prints the logs separated by commas; seed 0 draws nothing
models=${PDK_ROOT:-/opt/pdk}/asap7/models
mismatch_listings() {
  local name=$1 copy=$2 seed logs=""
  shift 2
  for seed in "$@"; do
    {
      echo "* mismatch listing, seed $seed"
      [ "$seed" -eq 0 ] || echo ".option seed=$seed"
      echo ".include $models/ngspice/7nm_TT.pm"
      echo ".include $PWD/$copy"
      echo ".param mismatch_scale=$([ "$seed" -eq 0 ] && echo 0 || echo 1)"
      echo "Xfour a y vdd 0 inverter_four"
      echo "Xeight a y vdd 0 inverter_eight"
      echo "Xfingers a y vdd 0 inverter_fingers"
      echo "Xc0 y a 0 cell"
      echo "Xc1 y a 0 cell nf=1"
      echo "Xc2 y a 0 cell nf=16"
      echo "Xc3 y a 0 cell nf=16"
      echo "Vdd vdd 0 0.7"
      echo ".control"
      echo "listing expand"
      echo "quit 0"
      echo ".endc"
      echo ".end"
    } >"$cases/${name}_$seed.sp"
    (cd "$cases" && ngspice -b "${name}_$seed.sp" >"${name}_$seed.log" 2>&1) || return 1
    logs+="$cases/${name}_$seed.log,"
  done
  echo "${logs%,}"
}
printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/osdi/bsimcmg.osdi\n' "$models" >"$cases/.spiceinit"
seeds=$(seq 1 12)

# Draw by each rule, and at twice and half the rule on the 4-fin units
sed 's/mismatch_sigma(4)/2*mismatch_sigma(4)/' "$cases/units_rule.sp" >"$cases/units_twice.sp"
sed 's/mismatch_sigma(4)/0.5*mismatch_sigma(4)/' "$cases/units_rule.sp" >"$cases/units_half.sp"
if ! command -v ngspice >/dev/null 2>&1; then
  fail mismatch_listings "ngspice is not on PATH"
elif ! rule_logs=$(mismatch_listings rule "$cases/units_rule.sp" $seeds) ||
  ! flat_logs=$(mismatch_listings flat "$cases/units_flat.sp" $seeds) ||
  ! twice_logs=$(mismatch_listings twice "$cases/units_twice.sp" $seeds) ||
  ! half_logs=$(mismatch_listings half "$cases/units_half.sp" $seeds) ||
  ! zero_log=$(mismatch_listings zero "$cases/units_rule.sp" 0) ||
  ! repeat_log=$(mismatch_listings repeat "$cases/units_rule.sp" 1) ||
  ! other_log=$(mismatch_listings other "$cases/units_rule.sp" 13); then
  fail mismatch_listings "ngspice failed on a deck in $cases"
else
  pass mismatch_listings

  # Check the draws against each transistor's own sigma
  expect mismatch_draws "samples:12:0 devices:36:0 draws:432:0 sigma_min_mv:20:1e-9 sigma_max_mv:56.6:1e-9 fin_counts:4:0" \
    mismatch "${rule[@]}" --listings "$rule_logs" --zero "$zero_log" --repeat "$repeat_log"
  expect mismatch_draws_flat "sigma_min_mv:20:1e-9 sigma_max_mv:20:1e-9" mismatch "${flat[@]}" --listings "$flat_logs"
  refuse mismatch_draws_twice mismatch "${rule[@]}" --listings "$twice_logs"
  refuse mismatch_draws_half mismatch "${rule[@]}" --listings "$half_logs"
  refuse mismatch_draws_flat_as_rule mismatch "${rule[@]}" --listings "$flat_logs"
  refuse mismatch_draws_rule_as_flat mismatch "${flat[@]}" --listings "$rule_logs"
  refuse mismatch_zero_draws mismatch "${rule[@]}" --listings "$rule_logs" --zero "${rule_logs%%,*}"
  refuse mismatch_repeat_other_seed mismatch "${rule[@]}" --listings "$rule_logs" --repeat "$other_log"
  refuse mismatch_zero_as_sample mismatch "${rule[@]}" --listings "$zero_log,$rule_logs"
  refuse mismatch_same_seed_twice mismatch "${rule[@]}" --listings "$rule_logs,$repeat_log"

  # Weigh the units of each inverter by their fins
  expect mismatch_four_units "group_devices:4:0 group_fins:32:0 group_sigma_mv:10.0056:0.0001" \
    mismatch "${rule[@]}" --listings "$rule_logs" --group 'n.xfour.*.nn'
  expect mismatch_eight_units "group_devices:8:0 group_fins:32:0 group_sigma_mv:10.0056:0.0001" \
    mismatch "${rule[@]}" --listings "$rule_logs" --group 'n.xeight.*.nn'
  expect mismatch_four_fingers "group_devices:4:0 group_fins:32:0 group_sigma_mv:10.0056:0.0001" \
    mismatch "${rule[@]}" --listings "$rule_logs" --group 'n.xfingers.nn_f*'
  expect mismatch_four_units_flat "group_sigma_mv:10:1e-9" mismatch "${flat[@]}" --listings "$flat_logs" --group 'n.xfour.*.nn'
  expect mismatch_eight_units_flat "group_sigma_mv:7.0711:0.0001" \
    mismatch "${flat[@]}" --listings "$flat_logs" --group 'n.xeight.*.nn'
  refuse mismatch_group_empty mismatch "${rule[@]}" --listings "$rule_logs" --group 'n.xnone.*'

  # Broken listings
  first_log=${rule_logs%%,*}
  listing_variant() { sed "$2" "$first_log" >"$cases/listing_$1.log"; echo "$cases/listing_$1.log"; }
  refuse mismatch_listing_no_nfin mismatch "${rule[@]}" \
    --listings "$(listing_variant no_nfin '/n\.xc2\.ns /s/nfin= *[^ ]*//')"
  refuse mismatch_listing_garbled_draw mismatch "${rule[@]}" \
    --listings "$(listing_variant garbled '/n\.xc2\.ns /s/delvtrand= *[^ ]*/delvtrand=0.01x/')"
  refuse mismatch_listing_no_draw mismatch "${rule[@]}" \
    --listings "$(listing_variant no_draw '/n\.xc2\.ns /s/delvtrand= *[^ ]*//')"
  refuse mismatch_listing_fingers mismatch "${rule[@]}" \
    --listings "$(listing_variant fingers '/n\.xc2\.ns /s/nfin=/nf=2 nfin=/')"
  refuse mismatch_listing_lost_device mismatch "${rule[@]}" --listings "$rule_logs,$(listing_variant lost '/n\.xc2\.ns /d')"
  refuse mismatch_listing_empty mismatch "${rule[@]}" --listings "$units"
  refuse mismatch_listing_missing mismatch "${rule[@]}" --listings "$cases/none.log"
fi
echo "suite_meas: lockpoint" >&2
# Fine gain -200 kHz and middle gain -4.4 MHz a code: 3.00505 GHz at fine 30 puts 3.0 GHz at fine 55.25, and one
# middle step up moves it 22 codes down to 33.25
lock_inputs=tests/cases/meas/lockpoint
lock_args=(--target 3.0e9 --window 18:45)
measured() { echo --fine "$1" --freq-hz "$2" --hz-per-fine "$3"; }
# usage: lock_case NAME CHECKS FINE HZ FINE_GAIN [MIDDLE_GAIN]
lock_case() {
  expect "lockpoint_$1" "$2" lockpoint $(measured "$3" "$4" "$5") "${lock_args[@]}" ${6:+--hz-per-middle "$6"}
}
lock_case fast "lock_fine:55.25:1e-9 lock_code:55:0 lock_fraction_lsb:1024:0 in_window:0:0 middle_step:1:0 next_fine:33:0" \
  30 3.00505e9 -200e3 -4.4e6
lock_case slow "lock_fine:4.75:1e-9 lock_code:4:0 lock_fraction_lsb:3072:0 in_window:0:0 middle_step:-1:0 next_fine:27:0" \
  30 2.99495e9 -200e3 -4.4e6
lock_case inside "lock_fine:35.5:1e-9 lock_code:35:0 lock_fraction_lsb:2048:0 in_window:1:0 middle_step:0:0 next_fine:30:0" \
  30 3.0011e9 -200e3 -4.4e6
lock_case rising_banks "lock_fine:55.25:1e-9 in_window:0:0 middle_step:1:0 next_fine:33:0" 30 2.99495e9 200e3 4.4e6
lock_case opposite_gains "lock_fine:55.25:1e-9 middle_step:-1:0 next_fine:33:0" 30 3.00505e9 -200e3 4.4e6
lock_case window_low_edge "lock_fine:18:1e-9 in_window:1:0" 30 2.9976e9 -200e3
lock_case window_high_edge "lock_fine:45:1e-9 in_window:1:0" 30 3.003e9 -200e3
lock_case past_high_edge "in_window:0:0 middle_step:1:0" 30 3.0030002e9 -200e3 -4.4e6
lock_case below_low_edge "in_window:0:0 middle_step:-1:0" 30 2.9975998e9 -200e3 -4.4e6
lock_case off_the_bank "lock_fine:70:1e-9 !lock_code !lock_fraction_lsb in_window:0:0 middle_step:1:0 next_fine:48:0" \
  30 3.008e9 -200e3 -4.4e6
lock_case no_middle_gain "in_window:0:0 !middle_step !next_fine" 30 3.00505e9 -200e3
refuse lockpoint_step_over_window lockpoint $(measured 30 3.00505e9 -200e3) "${lock_args[@]}" --hz-per-middle -6e6
expect lockpoint_check "fine:35:0 freq_hz:3.00505e9:1e-3 hz_per_fine:-200e3:1e-6 lock_fine:60.25:1e-9 middle_step:1:0 next_fine:38:0" \
  lockpoint --check "$lock_inputs/check.table" "${lock_args[@]}" --hz-per-middle -4.4e6
expect lockpoint_check_at_bank_end "fine:0:0 hz_per_fine:-200e3:1e-6 lock_fine:25.25:1e-9 in_window:1:0" \
  lockpoint --check "$lock_inputs/bank_end.table" "${lock_args[@]}"
for broken in high_first two_rows garbled two_middles flat no_frequency none; do
  refuse "lockpoint_check_$broken" lockpoint --check "$lock_inputs/$broken.table" "${lock_args[@]}"
done
refuse_with 2 lockpoint_both_modes lockpoint --check "$lock_inputs/check.table" $(measured 30 3.00505e9 -200e3) "${lock_args[@]}"
refuse_with 2 lockpoint_garbled_frequency lockpoint $(measured 30 3.00505e9x -200e3) "${lock_args[@]}"
refuse_with 2 lockpoint_zero_gain lockpoint $(measured 30 3.00505e9 0) "${lock_args[@]}"
refuse_with 2 lockpoint_fine_not_a_code lockpoint $(measured 30.5 3.00505e9 -200e3) "${lock_args[@]}"
refuse_with 2 lockpoint_window_reversed lockpoint $(measured 30 3.00505e9 -200e3) --target 3.0e9 --window 45:18
refuse_with 2 lockpoint_no_target lockpoint $(measured 30 3.00505e9 -200e3) --window 18:45

echo "suite_meas: logiclog" >&2
log_inputs=tests/cases/meas/logiclog
expect logiclog_held "logged_cycles:10:0 cycles_out_of_track:0:0 coarse_changes:0:0 middle_changes:0:0" \
  logiclog --log "$log_inputs/held.txt" --coarse 6 --middle 27
expect logiclog_carry "middle_changes:1:0 coarse_changes:0:0" logiclog --log "$log_inputs/carry.txt" --coarse 6 --middle 27
expect logiclog_first_cycle_off_preset "middle_changes:1:0 coarse_changes:0:0" \
  logiclog --log "$log_inputs/first_off.txt" --coarse 6 --middle 27
expect logiclog_preset_matches_log "middle_changes:0:0" logiclog --log "$log_inputs/first_off.txt" --coarse 6 --middle 28
expect logiclog_coarse_and_back "coarse_changes:2:0 middle_changes:0:0" \
  logiclog --log "$log_inputs/coarse_back.txt" --coarse 6 --middle 27
expect logiclog_restart "logged_cycles:10:0 cycles_out_of_track:2:0" logiclog --log "$log_inputs/restart.txt" --coarse 6 --middle 27
for broken in short_line bad_word time_back middle_out empty none; do
  refuse "logiclog_$broken" logiclog --log "$log_inputs/$broken.txt" --coarse 6 --middle 27
done
refuse_with 2 logiclog_no_preset logiclog --log "$log_inputs/held.txt" --coarse 6
refuse_with 2 logiclog_preset_out_of_range logiclog --log "$log_inputs/held.txt" --coarse 6 --middle 64

echo "suite_meas: locklog" >&2
# Twelve reference cycles of 4000 ps from 1000 ps, each logged 76 ps late, judged over the last five (8 to 12)
lock_inputs=tests/cases/meas/locklog
lock_run=(--start-ps 1000 --period-ps 4000 --cycles 12)
expect locklog_held \
  "lock_rises:1:0 lock_rise_cycle:6:0 lock_rise_ns:24.076:1e-9 window_cycles:5:0 window_lock_low:0:0 window_out_of_track:0:0 lock_held:1:0" \
  locklog --log "$lock_inputs/held.txt" "${lock_run[@]}" --window 5
expect locklog_drop_in_window "lock_rises:2:0 lock_rise_cycle:10:0 lock_rise_ns:40.076:1e-9 window_lock_low:1:0 lock_held:0:0" \
  locklog --log "$lock_inputs/drop_in_window.txt" "${lock_run[@]}" --window 5
expect locklog_drop_before_short_window "window_lock_low:0:0 lock_held:1:0" \
  locklog --log "$lock_inputs/drop_in_window.txt" "${lock_run[@]}" --window 3
expect locklog_drop_before_window "lock_rises:2:0 lock_rise_cycle:6:0 window_lock_low:0:0 lock_held:1:0" \
  locklog --log "$lock_inputs/drop_before_window.txt" "${lock_run[@]}" --window 5
expect locklog_rise_in_window "lock_rises:1:0 lock_rise_cycle:10:0 window_lock_low:2:0 window_out_of_track:0:0 lock_held:0:0" \
  locklog --log "$lock_inputs/rise_in_window.txt" "${lock_run[@]}" --window 5
expect locklog_never "lock_rises:0:0 lock_rise_cycle:-1:0 lock_rise_ns:-1:0 window_lock_low:5:0 lock_held:0:0" \
  locklog --log "$lock_inputs/never.txt" "${lock_run[@]}" --window 5
expect locklog_track_left "window_lock_low:0:0 window_out_of_track:1:0 lock_held:0:0" \
  locklog --log "$lock_inputs/track_left.txt" "${lock_run[@]}" --window 5
refuse locklog_run_longer_than_log locklog --log "$lock_inputs/held.txt" --start-ps 1000 --period-ps 4000 --cycles 13 --window 5
refuse locklog_period_doubled locklog --log "$lock_inputs/held.txt" --start-ps 1000 --period-ps 8000 --cycles 6 --window 3
for broken in short gap starts_late off_grid bad_flag short_line empty none; do
  refuse "locklog_$broken" locklog --log "$lock_inputs/$broken.txt" "${lock_run[@]}" --window 5
done
refuse_with 2 locklog_window_over_run locklog --log "$lock_inputs/held.txt" "${lock_run[@]}" --window 13
refuse_with 2 locklog_no_window locklog --log "$lock_inputs/held.txt" "${lock_run[@]}"
refuse_with 2 locklog_zero_period locklog --log "$lock_inputs/held.txt" --start-ps 1000 --period-ps 0 --cycles 12 --window 5

echo "suite_meas: edgenoise" >&2
# White 1e-16 V^2/Hz under a 10 GHz pole: 1.2493 mV rms, over 35 V/ns rising and 17.5 V/ns falling
expect edgenoise_rise "jitter_ps:0.035695:0.0002 rising_noise_mv:1.2493:0.005" edgenoise --stages "$model_cases/edge_rise.stages"
expect edgenoise_fall "jitter_ps:0.071390:0.0004" edgenoise --stages "$model_cases/edge_fall.stages"
expect edgenoise_both "jitter_ps:0.056438:0.0003" edgenoise --stages "$model_cases/edge_both.stages"
expect edgenoise_stages "jitter_ps:0.138245:0.0008 line_ps:0.118386:0.0007 flop_ps:0.071390:0.0004" \
  edgenoise --stages "$model_cases/edge_two.stages"
refuse edgenoise_bad_direction edgenoise --stages "$model_cases/edge_direction.stages"
refuse edgenoise_missing_wave edgenoise --stages "$model_cases/edge_missing.stages"
refuse edgenoise_missing_column edgenoise --stages "$model_cases/edge_column.stages"
refuse edgenoise_missing_stages edgenoise --stages "$model_cases/none.stages"

echo "suite_meas: pulse" >&2
# One period in twelve at 3 GHz: out low, fb high; wide's fourth pulse lasts two periods, short_rest's comes a period early
divider=(--wave "$cases/divider.wave" --vth 0.35 --fclk 3.0e9)
expect pulse_low "pulse_ok:1:0 pulse_count:6:0 pulse_min_cycles:1:1e-6 pulse_max_cycles:1:1e-6 rest_min_cycles:11:1e-6 rest_max_cycles:11:1e-6" \
  pulse "${divider[@]}" --signal out --level low --n 12
expect pulse_high "pulse_ok:1:0 pulse_count:6:0 pulse_min_cycles:1:1e-6 rest_min_cycles:11:1e-6" \
  pulse "${divider[@]}" --signal fb --level high --n 12
expect pulse_level_swapped "pulse_ok:0:0 pulse_min_cycles:11:1e-6 rest_max_cycles:1:1e-6" \
  pulse "${divider[@]}" --signal out --level high --n 12
expect pulse_other_count "pulse_ok:0:0" pulse "${divider[@]}" --signal out --level low --n 11
expect pulse_double_width "pulse_ok:0:0 pulse_min_cycles:1:1e-6 pulse_max_cycles:2:1e-6 rest_min_cycles:10:1e-6" \
  pulse "${divider[@]}" --signal wide --level low --n 12
expect pulse_short_rest "pulse_ok:0:0 pulse_max_cycles:1:1e-6 rest_min_cycles:10:1e-6 rest_max_cycles:11:1e-6" \
  pulse "${divider[@]}" --signal short_rest --level low --n 12
expect pulse_window_before_wide "pulse_ok:1:0 pulse_count:2:0" \
  pulse "${divider[@]}" --signal wide --level low --n 12 --from 1e-9 --to 11e-9
expect pulse_stuck "pulse_ok:0:0 pulse_count:0:0 !pulse_min_cycles" pulse "${divider[@]}" --signal stuck --level low --n 12
refuse pulse_missing_file pulse --wave "$cases/none.wave" --vth 0.35 --fclk 3.0e9 --signal out --level low --n 12
refuse pulse_garbled pulse --wave "$cases/divider.garbled" --vth 0.35 --fclk 3.0e9 --signal out --level low --n 12
refuse pulse_missing_column pulse "${divider[@]}" --signal other --level low --n 12
refuse_with 2 pulse_bad_level pulse "${divider[@]}" --signal out --level middle --n 12
refuse_with 2 pulse_no_count pulse "${divider[@]}" --signal out --level low

echo "suite_meas: requirement" >&2
# Falling d needs 22 ps (the 15 ps point passes again after a slow one), rising d 15 ps (no edge at 13 ps)
need_inputs=tests/cases/meas/requirement
falling=$need_inputs/falling.table
rising=$need_inputs/rising.table
late=(--late 142.857e-12)
expect requirement_falling "need_s:22e-12:1e-18 !margin_s" requirement --tables "$falling" "${late[@]}"
expect requirement_rising "need_s:15e-12:1e-18" requirement --tables "$rising" "${late[@]}"
expect requirement_largest "need_s:22e-12:1e-18" requirement --tables "$falling,$rising" "${late[@]}"
expect requirement_largest_swapped "need_s:22e-12:1e-18" requirement --tables "$rising,$falling" "${late[@]}"
expect requirement_margin_of_smaller_need "need_s:22e-12:1e-18 margin_s:75e-12:1e-18" \
  requirement --tables "$falling,$rising" "${late[@]}" --slacks 120e-12,90e-12
expect requirement_margin_swapped "margin_s:75e-12:1e-18" \
  requirement --tables "$rising,$falling" "${late[@]}" --slacks 90e-12,120e-12
expect requirement_margin_of_larger_need "margin_s:68e-12:1e-18" \
  requirement --tables "$falling,$rising" "${late[@]}" --slacks 90e-12,120e-12
expect requirement_tight_tolerance "need_s:30e-12:1e-18" requirement --tables "$falling" "${late[@]}" --tolerance 0.5e-12
expect requirement_late_edge "need_s:25e-12:1e-18" requirement --tables "$need_inputs/late_inside.table" "${late[@]}"
refuse requirement_late_at_loosest requirement --tables "$need_inputs/late.table" "${late[@]}"
expect requirement_slow_flop_in_limit "need_s:9e-12:1e-18" requirement --tables "$need_inputs/late.table" --late 200e-12
for broken in first_none garbled three_words empty none; do
  refuse "requirement_$broken" requirement --tables "$need_inputs/$broken.table" "${late[@]}"
done
refuse requirement_second_table_broken requirement --tables "$falling,$need_inputs/garbled.table" "${late[@]}"
refuse_with 2 requirement_slack_count requirement --tables "$falling,$rising" "${late[@]}" --slacks 90e-12
refuse_with 2 requirement_no_late requirement --tables "$falling"

echo "suite_meas: lawprobe" >&2
# The estimate holds 187.3419 ps at codes 0 32 32 from k 1.923 ps/fF and d 42.45 fF
law_inputs=tests/cases/meas/lawplan
probe() { echo --estimate "$law_inputs/probe.est" --probe "$law_inputs/probe_$1.table" --constants "$law_inputs/probe.constants"; }
expect lawprobe_tt "ratio:1.00384:1e-9 scaled:0:0 k_ps_per_ff:1.923:1e-9 d_ff:42.45:1e-9" lawprobe $(probe tt)
expect lawprobe_slow "ratio:1.1:1e-9 scaled:1:0 k_ps_per_ff:2.1153:1e-9 d_ff:42.45:1e-9" lawprobe $(probe slow)
expect lawprobe_fast "ratio:0.9:1e-9 scaled:1:0 k_ps_per_ff:1.7307:1e-9" lawprobe $(probe fast)
expect lawprobe_inside_tolerance "ratio:1.05:1e-9 scaled:0:0 k_ps_per_ff:1.923:1e-9" lawprobe $(probe inside)
expect lawprobe_outside_tolerance "ratio:1.07:1e-9 scaled:1:0 k_ps_per_ff:2.05761:1e-9" lawprobe $(probe outside)
expect lawprobe_wide_tolerance "scaled:0:0" lawprobe $(probe outside) --tolerance 0.08
for broken in other_codes two_rows garbled zero none; do
  refuse "lawprobe_$broken" lawprobe $(probe "$broken")
done
refuse lawprobe_one_constant lawprobe --estimate "$law_inputs/probe.est" --probe "$law_inputs/probe_slow.table" \
  --constants "$law_inputs/probe_one_word.constants"
refuse lawprobe_estimate_as_probe lawprobe --estimate "$law_inputs/probe_slow.table" --probe "$law_inputs/probe_slow.table" \
  --constants "$law_inputs/probe.constants"
refuse_with 2 lawprobe_tolerance_over_one lawprobe $(probe slow) --tolerance 1.5

echo "suite_meas: lawsets" >&2
expect lawsets_middle "low:29:0 high:31:0 lowest:29:0 highest:31:0 !in_sets" lawsets --coarse 30
expect lawsets_bottom "low:2:0 high:1:0 lowest:0:0 highest:2:0" lawsets --coarse 0
expect lawsets_top "low:62:0 high:61:0 lowest:61:0 highest:63:0" lawsets --coarse 63
expect lawsets_pick_below "in_sets:0:0" lawsets --coarse 30 --pick 28
expect lawsets_pick_lowest "in_sets:1:0" lawsets --coarse 30 --pick 29
expect lawsets_pick_highest "in_sets:1:0" lawsets --coarse 30 --pick 31
expect lawsets_pick_above "in_sets:0:0" lawsets --coarse 30 --pick 32
expect lawsets_bottom_pick_inner "in_sets:1:0" lawsets --coarse 0 --pick 2
expect lawsets_bottom_pick_past "in_sets:0:0" lawsets --coarse 0 --pick 3
expect lawsets_top_pick_past "in_sets:0:0" lawsets --coarse 63 --pick 60
refuse_with 2 lawsets_code_64 lawsets --coarse 64
refuse_with 2 lawsets_garbled_pick lawsets --coarse 30 --pick 3x
refuse_with 2 lawsets_no_coarse lawsets --pick 30

echo "suite_meas: lawparts" >&2
# The sweep's sets go to the first part until half its hold time has gone, the ends to the third
parts_of() { printf 'part = %s
part = %s
part = 17 0 32 17 63 32 17 32 0 17 32 63' "$1" "$2"; }
expect_lines lawparts_even "$(parts_of "0 32 32 12 32 32 24 32 32" "36 32 32 48 32 32 63 32 32")" \
  lawparts --rows "$law_inputs/even.rows" --sweep 6
expect_lines lawparts_first_long "$(parts_of "0 32 32 12 32 32" "24 32 32 36 32 32 48 32 32 63 32 32")" \
  lawparts --rows "$law_inputs/first_long.rows" --sweep 6
expect_lines lawparts_last_long "$(parts_of "0 32 32 12 32 32 24 32 32 36 32 32 48 32 32" "63 32 32")" \
  lawparts --rows "$law_inputs/last_long.rows" --sweep 6
refuse lawparts_last_over_half lawparts --rows "$law_inputs/last_half.rows" --sweep 6
for broken in garbled seven_columns code_64 hold_reversed; do
  refuse "lawparts_$broken" lawparts --rows "$law_inputs/$broken.rows" --sweep 6
done
refuse lawparts_no_ends lawparts --rows "$law_inputs/even.rows" --sweep 10
refuse lawparts_sweep_of_one lawparts --rows "$law_inputs/even.rows" --sweep 1
refuse lawparts_missing lawparts --rows "$law_inputs/none.rows" --sweep 6

echo "suite_meas: sweepparts" >&2
# Seven periods in three parts: periods 0 to 2, 3 and 4, 5 and 6, each moved back by its first period
sweep_inputs=tests/cases/meas/sweepparts
sweep_out=build/meas/sweepparts
rm -rf "$sweep_out"
mkdir -p "$sweep_out"
expect sweepparts_counts "part_1_edges:4:0 part_2_edges:2:0 part_3_edges:2:0 part_1_first_period:0:0 part_2_first_period:3:0 part_3_first_period:5:0" \
  sweepparts --schedule "$sweep_inputs/seven.schedule" --parts 3 --period-ps 4000 --out-prefix "$sweep_out/seven_"
expected_parts=$'0 -10.000 390.000\n0 20.000 720.000\n1 5.000 4405.000\n2 -3.000 8397.000|0 12.500 412.500\n1 -7.000 4393.000|0 30.000 430.000\n1 1.000 4401.000'
got_parts="$(cat "$sweep_out/seven_1.schedule" 2>/dev/null)|$(cat "$sweep_out/seven_2.schedule" 2>/dev/null)|$(cat "$sweep_out/seven_3.schedule" 2>/dev/null)"
if [ "$got_parts" = "$expected_parts" ]; then
  pass sweepparts_schedules
else
  fail sweepparts_schedules "got '$got_parts'"
fi
expect sweepparts_one_part "part_1_edges:8:0 part_1_first_period:0:0 !part_2_edges" \
  sweepparts --schedule "$sweep_inputs/seven.schedule" --parts 1 --period-ps 4000 --out-prefix "$sweep_out/whole_"
for broken in gap garbled half_period negative_period two_words empty none; do
  refuse "sweepparts_$broken" sweepparts --schedule "$sweep_inputs/$broken.schedule" --parts 3 --period-ps 4000 \
    --out-prefix "$sweep_out/${broken}_"
done
refuse_with 2 sweepparts_zero_period sweepparts --schedule "$sweep_inputs/seven.schedule" --parts 3 --period-ps 0 \
  --out-prefix "$sweep_out/zero_"

echo "suite_meas: gains" >&2
# -150 kHz a code at 3 GHz, 4 ns periods and 10 ps taps: 0.2 ps a code a cycle over 5 ps an error unit, 0.04 units
gain_plant=(--freq-hz 3e9 --period-ps 4000)
expect gains_known "plant_units_per_code:0.04:1e-12 kp:2.25:1e-9 ki:0.03515625:1e-12 kp_small:1.125:1e-9 ki_small:0.017578125:1e-12" \
  gains --hz-per-fine -150e3 "${gain_plant[@]}" --tap-ps 10
expect gains_rising_fine "kp:2.25:1e-9 ki:0.03515625:1e-12" gains --hz-per-fine 150e3 "${gain_plant[@]}" --tap-ps 10
expect gains_wider_tap "plant_units_per_code:0.02:1e-12 kp:4.5:1e-9 ki_small:0.03515625:1e-12" \
  gains --hz-per-fine -150e3 "${gain_plant[@]}" --tap-ps 20
refuse_with 2 gains_zero_gain gains --hz-per-fine 0 "${gain_plant[@]}" --tap-ps 10
refuse_with 2 gains_garbled_tap gains --hz-per-fine -150e3 "${gain_plant[@]}" --tap-ps 1x0
refuse_with 2 gains_negative_period gains --hz-per-fine -150e3 --freq-hz 3e9 --period-ps -4000 --tap-ps 10
refuse_with 2 gains_no_tap gains --hz-per-fine -150e3 "${gain_plant[@]}"

echo "suite_meas: tdcschedule" >&2
# Flips at 10 and 30 ps, taps of 10 ps, 1000 ps periods: targets every 8 ps from -10 to 50 ps (two taps beyond the
# flips) and from 470 to 570 ps (four taps beyond them a half period later), and every 100 ps elsewhere
tdc_plan=(--flip-first-ps 10 --flip-last-ps 30 --tap-min-ps 10 --period-ps 1000 --gap-ps 300 --first-ps 400)
tdc_targets="-200.000 -100.000 -10.000 -2.000 6.000 14.000 22.000 30.000 38.000 46.000 100.000 200.000 300.000 400.000"
tdc_targets="$tdc_targets 470.000 478.000 486.000 494.000 502.000 510.000 518.000 526.000 534.000 542.000 550.000 558.000"
tdc_targets="$tdc_targets 566.000 600.000 700.000"
# usage: tdc_schedule_case NAME TARGETS FIRST_LINES OPTION...; the stops must come a gap apart, each at its target
tdc_schedule_case() {
  local name=$1 targets=$2 lines=$3 file=$tdc_out/$1.schedule got
  shift 3
  run tdcschedule "${tdc_plan[@]}" --out "$file" "$@"
  if [ "$status" -ne 0 ]; then
    fail "tdcschedule_$name" "exit $status: $(head -n 1 "$errors_file")"
    return
  fi
  got=$(awk '{ print $2 }' "$file" | sort -g | tr '\n' ' ')
  if [ "$got" != "$targets " ]; then
    fail "tdcschedule_$name" "targets '$got'"
  elif [ "$(head -n 6 "$file")" != "$lines" ]; then
    fail "tdcschedule_$name" "first stops '$(head -n 6 "$file" | tr '\n' '|')'"
  elif ! awk -v first=400 -v period=1000 -v gap=300 '
      { if (NR > 1 && $3 < last + gap) exit 1; if ($3 != sprintf("%.3f", first + $1 * period + $2)) exit 1; last = $3 }
      END { if (NR == 0) exit 1 }' "$file"; then
    fail "tdcschedule_$name" "a stop less than a gap after the one before, or off its target"
  else
    pass "tdcschedule_$name"
  fi
}
tdc_out=build/meas/tdcschedule
rm -rf "$tdc_out"
mkdir -p "$tdc_out"
tdc_schedule_case known "$tdc_targets" $'0 -200.000 200.000\n0 100.000 500.000\n0 400.000 800.000\n0 700.000 1100.000\n1 6.000 1406.000\n1 470.000 1870.000' \
  --tap-max-ps 10 --shift-ps 0
expect tdcschedule_counts "stops:29:0 periods:15:0" tdcschedule "${tdc_plan[@]}" --tap-max-ps 10 --shift-ps 0 --out "$tdc_out/counts.schedule"
tdc_schedule_case shifted "$(tr ' ' '\n' <<<"$tdc_targets" | awk '{ printf "%.3f ", $1 - 5 }' | sed 's/ $//')" \
  $'0 -205.000 195.000\n0 95.000 495.000\n0 395.000 795.000\n0 695.000 1095.000\n1 1.000 1401.000\n1 465.000 1865.000' \
  --tap-max-ps 10 --shift-ps 5
# Taps up to 20 ps widen the fine spans to -30 to 70 ps and 430 to 610 ps
expect tdcschedule_wider_taps "stops:43:0" tdcschedule "${tdc_plan[@]}" --tap-max-ps 20 --shift-ps 0 --out "$tdc_out/wide.schedule"
refuse_with 2 tdcschedule_zero_tap tdcschedule --flip-first-ps 10 --flip-last-ps 30 --tap-min-ps 0 --tap-max-ps 10 \
  --period-ps 1000 --gap-ps 300 --first-ps 400 --shift-ps 0 --out "$tdc_out/zero.schedule"
refuse_with 2 tdcschedule_flips_reversed tdcschedule --flip-first-ps 30 --flip-last-ps 10 --tap-min-ps 10 --tap-max-ps 10 \
  --period-ps 1000 --gap-ps 300 --first-ps 400 --shift-ps 0 --out "$tdc_out/reversed.schedule"
refuse_with 2 tdcschedule_tiny_taps tdcschedule --flip-first-ps 10 --flip-last-ps 30 --tap-min-ps 1e-6 --tap-max-ps 10 \
  --period-ps 1000 --gap-ps 300 --first-ps 400 --shift-ps 0 --out "$tdc_out/tiny.schedule"
refuse_with 2 tdcschedule_garbled_shift tdcschedule "${tdc_plan[@]}" --tap-max-ps 10 --shift-ps 1x --out "$tdc_out/garbled.schedule"

echo "suite_meas: ringestimate and codeholds" >&2
# Round banks (cu_coarse 4, cb1 100, cu_middle 0.5, cb2 50, cu_fine 1 fF), k 2 ps/fF and d 40 fF; the node loads
# are the cell formula evaluated apart in double precision, so a swapped bit or bank reads off by fF
ring_inputs=tests/cases/meas/ringplan
ring_args=(--banks "$ring_inputs/banks.inc" --k 2 --d 40)
expect_lines ringestimate_known $'0 0 0 48.3418 1.766836e-10\n63 63 63 309.8447 6.996894e-10\n1 0 0 52.3418 1.846836e-10\n32 0 0 176.3418 4.326836e-10\n0 0 1 48.3551 1.767103e-10\n0 0 32 48.7192 1.774385e-10' \
  ringestimate --codes "$ring_inputs/codes.txt" "${ring_args[@]}" --cscale 1 --wscale 1
expect_lines ringestimate_scaled $'0 0 0 52.7412 1.854825e-10\n63 63 63 340.8478 7.616957e-10' \
  ringestimate --codes "$ring_inputs/ends.codes" "${ring_args[@]}" --cscale 1.1 --wscale 1.2
for broken in two_words code_64 empty; do
  refuse "ringestimate_$broken" ringestimate --codes "$ring_inputs/$broken.codes" "${ring_args[@]}" --cscale 1 --wscale 1
done
refuse ringestimate_no_cb2 ringestimate --codes "$ring_inputs/codes.txt" --banks "$ring_inputs/no_cb2.inc" --k 2 --d 40 \
  --cscale 1 --wscale 1
refuse ringestimate_garbled_bank ringestimate --codes "$ring_inputs/codes.txt" --banks "$ring_inputs/garbled.inc" --k 2 \
  --d 40 --cscale 1 --wscale 1
refuse ringestimate_missing_banks ringestimate --codes "$ring_inputs/codes.txt" --banks "$ring_inputs/none.inc" --k 2 \
  --d 40 --cscale 1 --wscale 1
# Periods of 100, 200 and 50 ps: holds of 3 x 1.12 periods after 1.1 ns, and a step of 50 ps / 1.12 / 50
expect_lines codeholds_known $'1.100000e-09 1.436000e-09 1.000000e-10\n1.436000e-09 2.108000e-09 2.000000e-10\n2.108000e-09 2.276000e-09 5.000000e-11\nstep 8.9286e-13' \
  codeholds --estimate "$ring_inputs/periods.est" --periods 2 --margin 1.12 --steps 50 --settle 0.5
expect_lines codeholds_reversed $'8.000000e-10 9.680000e-10 5.000000e-11\n9.680000e-10 1.640000e-09 2.000000e-10\n1.640000e-09 1.976000e-09 1.000000e-10\nstep 8.9286e-13' \
  codeholds --estimate "$ring_inputs/reversed.est" --periods 2 --margin 1.12 --steps 50 --settle 0.5
expect_lines codeholds_longer $'1.100000e-09 1.694000e-09 1.000000e-10\n1.694000e-09 2.882000e-09 2.000000e-10\n2.882000e-09 3.179000e-09 5.000000e-11\nstep 1.8519e-12' \
  codeholds --estimate "$ring_inputs/periods.est" --periods 4 --margin 1.08 --steps 25 --settle 1
expect_lines codeholds_fixed $'0.000000e+00 2.000000e-09 1.000000e-10\n2.000000e-09 4.000000e-09 2.000000e-10\n4.000000e-09 6.000000e-09 5.000000e-11\nstep 8.9286e-13' \
  codeholds --estimate "$ring_inputs/periods.est" --periods 2 --margin 1.12 --steps 50 --settle 0.5 --hold 2e-9
for broken in four_columns zero_period empty none; do
  refuse "codeholds_$broken" codeholds --estimate "$ring_inputs/$broken.est" --periods 2 --margin 1.12 --steps 50 --settle 0.5
done
refuse_with 2 codeholds_zero_margin codeholds --estimate "$ring_inputs/periods.est" --periods 2 --margin 0 --steps 50 --settle 0.5

echo "suite_meas: holdwindows" >&2
# Crossings every 50 ps from 30 ps, holds of 100 ps periods: a window opens at the first crossing after the hold's
# start and half a period, and closes 2 x periods crossings later, which must come by the hold's stop
hold_inputs=tests/cases/meas/holdwindows
hold_out=build/meas/holdwindows
rm -rf "$hold_out"
mkdir -p "$hold_out"
# usage: hold_case NAME ROWS PERIODS SETTLE CHECKS [EXPECTED_SCHEDULE]
hold_case() {
  expect "holdwindows_$1" "$5" holdwindows --edges "$hold_inputs/edges.txt" --rows "$hold_inputs/$2.rows" \
    --periods "$3" --settle "$4" --out "$hold_out/$1.schedule"
  [ $# -ge 6 ] || return 0
  if [ "$(cat "$hold_out/$1.schedule" 2>/dev/null)" = "$6" ]; then
    pass "holdwindows_$1_schedule"
  else
    fail "holdwindows_$1_schedule" "got '$(tr '\n' '|' <"$hold_out/$1.schedule" 2>/dev/null)'"
  fi
}
hold_case whole whole 2 0.5 "windows:3:0 short_holds:0:0 !short_coarse" \
  $'2.790000000e-10 4.810000000e-10 10 32 32\n1.079000000e-09 1.281000000e-09 30 0 63\n1.779000000e-09 1.981000000e-09 40 63 0'
hold_case no_settling whole 2 0 "windows:3:0" \
  $'2.290000000e-10 4.310000000e-10 10 32 32\n1.029000000e-09 1.231000000e-09 30 0 63\n1.729000000e-09 1.931000000e-09 40 63 0'
hold_case one_period whole 1 0.5 "windows:3:0" \
  $'2.790000000e-10 3.810000000e-10 10 32 32\n1.079000000e-09 1.181000000e-09 30 0 63\n1.779000000e-09 1.881000000e-09 40 63 0'
hold_case short short 2 0.5 "windows:2:0 short_holds:1:0 short_coarse:20:0 short_middle:32:0 short_fine:32:0"
if [ -e "$hold_out/short.schedule" ]; then
  fail holdwindows_short_writes_nothing "a schedule was written"
else
  pass holdwindows_short_writes_nothing
fi
hold_case short_one_period short 1 0.5 "windows:3:0 short_holds:0:0"
hold_case past_last_crossing past_end 2 0.5 "windows:1:0 short_holds:1:0 short_coarse:50:0 short_middle:1:0 short_fine:2:0"
hold_case up_to_last_crossing past_end 1.5 0.5 "short_holds:0:0" \
  $'2.790000000e-10 4.310000000e-10 10 32 32\n1.829000000e-09 1.981000000e-09 50 1 2'
for broken in seven_columns garbled empty none; do
  refuse "holdwindows_$broken" holdwindows --edges "$hold_inputs/edges.txt" --rows "$hold_inputs/$broken.rows" \
    --periods 2 --settle 0.5 --out "$hold_out/$broken.schedule"
done
for broken in garbled_edges swapped_edges; do
  refuse "holdwindows_$broken" holdwindows --edges "$hold_inputs/$broken.txt" --rows "$hold_inputs/whole.rows" \
    --periods 2 --settle 0.5 --out "$hold_out/$broken.schedule"
done
refuse_with 2 holdwindows_quarter_periods holdwindows --edges "$hold_inputs/edges.txt" --rows "$hold_inputs/whole.rows" \
  --periods 1.25 --settle 0.5 --out "$hold_out/quarter.schedule"

if [ "$failures" -ne 0 ]; then
  echo "suite_meas: $failures cases failed" >&2
  exit 1
fi
echo "suite_meas: all cases passed" >&2
