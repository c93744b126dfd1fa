#!/usr/bin/env bash
# Tests of the DCO law's searches on a stand-in ring
set -u
cd "$(dirname "$0")/.."

here=$PWD
work=build/law_suite
failures=0
cases=tests/cases/law
ring=$here/$cases/ring_law.txt
codes_law=$here/tests/cases/meas/model/fit_law.txt

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1"
  echo "suite_law: $1: $2" >&2
  failures=$((failures + 1))
}

echo "suite_law: building lasma_meas" >&2
if ! make -s meas >&2; then
  echo "FAIL law_build"
  exit 1
fi

# Build a project tree whose dco_codes.sh is the stand-in
rm -rf "$work"
root=$work/root
mkdir -p "$root/benches/lib" "$root/build/bin" "$root/spice"
ln -s "$here/benches/lib/common.sh" "$root/benches/lib/common.sh"
ln -s "$here/benches/lib/dco_law.sh" "$root/benches/lib/dco_law.sh"
ln -s "$here/$cases/dco_codes_stub.sh" "$root/benches/dco_codes.sh"
ln -s "$here/build/bin/lasma_meas" "$root/build/bin/lasma_meas"
ln -s "$here/tests/cases/meas/model/banks.inc" "$root/spice/lasma_dco_banks.inc"
root=$here/$root
header=$here/$work/header.sp
echo ".param vdd=0.7 cscale=1 wscale=1" >"$header"

# Run a command in a run folder of its own, with the stand-in's settings
# usage: run NAME VAR=VALUE... -- COMMAND...; leaves the folder in $dir and the status in $status
run() {
  local name=$1
  shift
  local settings=()
  while [ "$1" != -- ]; do
    settings+=("$1")
    shift
  done
  shift
  dir=$here/$work/$name
  mkdir -p "$dir"
  env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_CORNER LASMA_HEADER="$header" \
    LASMA_NETLIST="$header" LASMA_WORK="$dir" LASMA_JOBS=1 STUB_RING="$ring" "${settings[@]}" "$@" \
    >"$dir/stdout" 2>"$dir/stderr"
  status=$?
}

# Value of a key in a 'key = value' or 'key value' file
key() { awk -v k="$2" '$1 == k { v = $NF } END { if (v == "") exit 1; print v }' "$1"; }
near() { awk -v v="$1" -v e="$2" -v t="$3" 'BEGIN { d = v - e; if (d < 0) d = -d; exit !(d <= t) }'; }

# Check keys of a result file: name:expected:tolerance
# usage: expect NAME FILE CHECKS
expect() {
  local name=$1 file=$2 check figure expected tolerance value
  if [ "$status" -ne 0 ]; then
    fail "$name" "exit $status: $(grep -m 1 error "$dir/stderr")"
    return
  fi
  for check in $3; do
    IFS=: read -r figure expected tolerance <<<"$check"
    if ! value=$(key "$file" "$figure" 2>/dev/null) || ! near "$value" "$expected" "$tolerance"; then
      fail "$name" "$figure = ${value:-none}, expected $expected within $tolerance"
      return
    fi
  done
  pass "$name"
}

# Check that a run failed with a line of its error
# usage: refused NAME TEXT
refused() {
  if [ "$status" -eq 0 ]; then
    fail "$1" "accepted"
  elif ! grep -q "$2" "$dir/stderr"; then
    fail "$1" "no '$2' in: $(grep -m 1 error "$dir/stderr")"
  else
    pass "$1"
  fi
}

# Check that the stand-in was called with a setting, by its calls' log
# usage: called NAME PATTERN [COUNT]
called() {
  local count
  count=$(grep -c -- "$2" "$dir/stub_calls.txt" 2>/dev/null)
  if [ "${count:-0}" -eq "${3:-1}" ]; then
    pass "$1"
  else
    fail "$1" "${count:-0} calls match '$2', ${3:-1} expected: $(tr '\n' '|' <"$dir/stub_calls.txt" 2>/dev/null)"
  fi
}

echo "suite_law: codes checked on the ring (lasma_law_codes)" >&2
# The law of the model's fit cases puts 3.0 GHz at codes 18 42 38 (fine gain -150.9 kHz, middle gain -3.08 MHz, so
# a middle step moves the lock point 20.4 fine codes). A ring 0.1% fast moves it 19.9 codes up, to fine 58, and one
# 0.15% slow 29.8 codes down, to fine 8.
law_codes() {
  run "$1" "${@:2}" -- bash -c 'source "$1/benches/lib/common.sh"; ROOT=$1 MEAS=$1/build/bin/lasma_meas WORK=$2
    lasma_law_codes "$3" 3.0e9 "$2/codes.txt" 1.5e-12' law_codes "$root" "$here/$work/$1" "$codes_law"
}
law_codes codes_on_law STUB_RING="$codes_law"
expect codes_on_law "$dir/codes.txt" "coarse:18:0 middle:42:0 fine:38:0 law_steps:0:0 lock_fine:38.07:0.01 freq_hz:3000010271:2"
called codes_fit_and_step "fit=3.8 21 step=1.5e-12 periods=2 codes=18 42 30 18 42 38 18 42 46"
law_codes codes_fast STUB_RING="$codes_law" STUB_RING_SCALE=1.001
expect codes_fast "$dir/codes.txt" "coarse:18:0 middle:43:0 law_steps:1:0"
called codes_fast_step_up "codes=18 43 "
law_codes codes_slow STUB_RING="$codes_law" STUB_RING_SCALE=0.9985
expect codes_slow "$dir/codes.txt" "coarse:18:0 middle:41:0 law_steps:1:0"
law_codes codes_far STUB_RING="$codes_law" STUB_RING_SCALE=1.004
refused codes_far_after_three_steps "stayed outside fine 18 to 45 after three middle steps"
called codes_far_checks "^dco_law_check_" 4
law_codes codes_fine_rising STUB_RING="$codes_law" STUB_FLIP_FINE=1
refused codes_fine_rising "is not negative"

echo "suite_law: law about a frequency (dco_law.sh near)" >&2
# The stand-in ring is the law itself, so a fit to any seven of its sets gives 1.9 ps/fF and 42 fF again
own=$(build/bin/lasma_meas dcolaw --fit "$ring" --target 3.0e9 | awk '$1 == "coarse" { print $3 }')
run near_on_estimate -- bash "$root/benches/lib/dco_law.sh" near "$here/$work/near_on_estimate/law.txt" 3.0e9
expect near_on_estimate "$dir/law.txt" "dco_k_ps_per_ff:1.9:1e-4 dco_d_ff:42:0.01 dco_fit_points:7:0"
called near_on_estimate_one_round "^dco_law_near " 1
called near_sets_about_pick "codes=$((own - 1)) 32 32 $own 32 32 $((own + 1)) 32 32 $own 32 0 $own 32 63 $own 0 32 $own 63 32"
run near_off_estimate STUB_ESTIMATE_SCALE=1.25 -- bash "$root/benches/lib/dco_law.sh" near "$here/$work/near_off_estimate/law.txt" 3.0e9
expect near_off_estimate "$dir/law.txt" "dco_k_ps_per_ff:1.9:1e-4 dco_d_ff:42:0.01"
called near_off_estimate_two_rounds "^dco_law_near " 2
called near_second_round_about_pick "codes=$((own - 1)) 32 32 $own 32 32 $((own + 1)) 32 32"
run near_short_hold STUB_NEEDS_MARGIN=1.5 -- bash "$root/benches/lib/dco_law.sh" near "$here/$work/near_short_hold/law.txt" 3.0e9
expect near_short_hold "$dir/law.txt" "dco_k_ps_per_ff:1.9:1e-4"
called near_retry_margin "^dco_law_near plan=0 retry=0 margin=1.6 " 1
run near_always_short STUB_NEEDS_MARGIN=2 -- bash "$root/benches/lib/dco_law.sh" near "$here/$work/near_always_short/law.txt" 3.0e9
refused near_always_short "failed (exit 3)"
run near_drifting STUB_ESTIMATE_SCALE=1.25 STUB_DRIFT=0.05 -- \
  bash "$root/benches/lib/dco_law.sh" near "$here/$work/near_drifting/law.txt" 3.0e9
refused near_drifting "outside the measured codes"

echo "suite_law: law over the coarse range (dco_law.sh fit)" >&2
run fit_on_constants -- bash "$root/benches/lib/dco_law.sh" fit "$here/$work/fit_on_constants/law.txt"
expect fit_on_constants "$dir/law.txt" "dco_k_ps_per_ff:1.9:1e-4 dco_d_ff:42:0.01 dco_fit_points:10:0"
called fit_constants_holds "^dco_law_codes plan=1 retry=0 margin=1.12 fit= " 1
called fit_parts "^dco_law_part_[123] plan=0 retry=1 margin=1.12 fit= step=$(key "$dir/dco_law_codes.step" step) " 3
called fit_part_ends "^dco_law_part_3 .* codes=17 0 32 17 63 32 17 32 0 17 32 63$" 1
run fit_slow_ring STUB_ESTIMATE_SCALE=1.1 -- bash "$root/benches/lib/dco_law.sh" fit "$here/$work/fit_slow_ring/law.txt"
expect fit_slow_ring "$dir/law.txt" "dco_k_ps_per_ff:1.9:1e-4"
called fit_slow_ring_scaled "^dco_law_part_[123] .*margin=1.08 fit=2.1153 42.45 " 3
run fit_fast_ring STUB_ESTIMATE_SCALE=0.9 -- bash "$root/benches/lib/dco_law.sh" fit "$here/$work/fit_fast_ring/law.txt"
called fit_fast_ring_scaled "^dco_law_codes .*fit=1.7307 42.45 " 1
run fit_within_tolerance STUB_ESTIMATE_SCALE=1.05 -- bash "$root/benches/lib/dco_law.sh" fit "$here/$work/fit_within_tolerance/law.txt"
called fit_within_tolerance "fit= " 5
run fit_short_hold STUB_NEEDS_MARGIN=1.5 -- bash "$root/benches/lib/dco_law.sh" fit "$here/$work/fit_short_hold/law.txt"
expect fit_short_hold "$dir/law.txt" "dco_k_ps_per_ff:1.9:1e-4"
called fit_short_hold_retries "^dco_law_part_[123] plan=0 retry=0 margin=1.6 .*step=$(key "$dir/dco_law_codes.step" step) " 3

echo "suite_law: $failures failures" >&2
[ "$failures" -eq 0 ]
