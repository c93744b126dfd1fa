#!/usr/bin/env bash
# Fine-span measurement tests
set -u
cd "$(dirname "$0")/.."

meas=build/bin/lasma_meas
cases=tests/cases/meas/finespan
work=build/finespan_suite
failures=0
minimum=3

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  echo "suite_finespan: $1: $2" >&2
  failures=$((failures + 1))
}

echo "suite_finespan: building lasma_meas" >&2
if ! make -s meas >&2; then
  echo "FAIL finespan_build"
  exit 1
fi
rm -rf "$work"
mkdir -p "$work"

# Run finespan on case files with the step at fine 0 and a minimum of $minimum
# usage: finespan NAME TABLE [OPTION...]; leaves $work/NAME.out, $work/NAME.err and $status
finespan() {
  local name=$1 table=$2
  shift 2
  "$meas" finespan --table "$cases/$table" --step-fine 0 --minimum "$minimum" "$@" >"$work/$name.out" 2>"$work/$name.err"
  status=$?
}

# Check figures against known answers to within a tolerance
# usage: expect NAME TABLE "figure:value:tolerance ..." [OPTION...]
expect() {
  local name=$1 table=$2 checks=$3 check figure expected tolerance value bad=
  shift 3
  finespan "$name" "$table" "$@"
  if [ "$status" -ne 0 ]; then
    fail "$name" "exit $status: $(head -n 1 "$work/$name.err")"
    return
  fi
  for check in $checks; do
    IFS=: read -r figure expected tolerance <<<"$check"
    value=$(awk -v k="$figure" '$1 == k && $2 == "=" && NF == 3 { print $3 }' "$work/$name.out")
    if [ -z "$value" ] || ! awk -v v="$value" -v e="$expected" -v t="$tolerance" \
      'BEGIN { d = v - e; if (d < 0) d = -d; exit !(d <= t) }'; then
      bad="$bad $figure=${value:-missing} (want $expected)"
    fi
  done
  if [ -z "$bad" ]; then pass "$name"; else fail "$name" "$bad"; fi
}

# Check that an input is refused with the given status
# usage: refuse NAME STATUS TABLE [OPTION...]
refuse() {
  local name=$1 want=$2 table=$3
  shift 3
  finespan "$name" "$table" "$@"
  if [ "$status" -eq "$want" ] && [ ! -s "$work/$name.out" ]; then
    pass "$name"
  else
    fail "$name" "exit $status, want $want, $(wc -l <"$work/$name.out") lines printed"
  fi
}

echo "suite_finespan: running lasma_meas finespan on $cases" >&2

# Known answers, the smallest ratio at the lower and at the upper of two short codes
expect finespan_known low_worst.txt "coarse:7:0 middle_codes:5:0 span_min_mhz:13:1e-6 span_max_mhz:14:1e-6
  middle_step_min_mhz:4:1e-6 middle_step_max_mhz:5:1e-6 ratio_of_means:3.105882:1e-5 ratio_min:2.6:1e-6
  ratio_min_middle:1:0 ratio_min_towards:2:0 codes_below_minimum:2:0"
expect finespan_worst_upper high_worst.txt "ratio_min:2.6:1e-6 ratio_min_middle:3:0 ratio_min_towards:2:0
  codes_below_minimum:2:0"
minimum=2.7 expect finespan_minimum_lower low_worst.txt "codes_below_minimum:1:0"

# Rows read again, the larger change on the lower and on the upper code
expect finespan_repeat low_worst.txt "repeat_rows:2:0 repeat_change_mhz:0.05:1e-6 scatter_steps:0.0125:1e-6" \
  --repeat "$cases/repeat.txt"
expect finespan_repeat_swapped low_worst.txt "repeat_change_mhz:0.05:1e-6" --repeat "$cases/repeat_swapped.txt"

# A run at a finer step
expect finespan_check low_worst.txt "check_codes:3:0 check_span_change_mhz:0.02:1e-6 check_step_change_mhz:0.02:1e-6
  check_ratio_change:0.014458:1e-5 check_ratio_at_min:2.614458:1e-5 scatter_steps:0.005:1e-6" \
  --check "$cases/check.txt"

# Missing and garbled inputs
refuse finespan_no_file 1 absent.txt
refuse finespan_missing_row 1 missing_row.txt
refuse finespan_garbled 1 garbled.txt
refuse finespan_short_field 1 short_field.txt
refuse finespan_two_coarse 1 two_coarse.txt
refuse finespan_rising_step 1 rising_step.txt
refuse finespan_repeat_unknown 1 low_worst.txt --repeat "$cases/repeat_unknown.txt"
refuse finespan_check_without_min 1 high_worst.txt --check "$cases/check.txt"

# Wrong command lines
for args in "no_minimum --step-fine 0" "step_fine_outside --step-fine 64 --minimum 3"; do
  set -- $args
  name=finespan_$1
  shift
  "$meas" finespan --table "$cases/low_worst.txt" "$@" >"$work/$name.out" 2>"$work/$name.err"
  status=$?
  if [ "$status" -eq 2 ] && [ ! -s "$work/$name.out" ]; then pass "$name"; else fail "$name" "exit $status, want 2"; fi
done

echo "suite_finespan: $failures failures" >&2
[ "$failures" -eq 0 ]
