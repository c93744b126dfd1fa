#!/usr/bin/env bash
# Noise grouping tests on the kit
set -u
cd "$(dirname "$0")/.."

meas=build/bin/lasma_meas
cases=build/noise/cases
models=${PDK_ROOT:-/opt/pdk}/asap7/models
failures=0

pass() { echo "PASS $1"; }
fail() {
  echo "FAIL $1${2:+ ($2)}"
  failures=$((failures + 1))
}

# Check that every value of a table's column lies within a fraction of the expected one
# usage: column_within NAME TABLE COLUMN EXPECTED FRACTION
column_within() {
  local name=$1 table=$2 column=$3 expected=$4 fraction=$5 worst
  if ! worst=$(awk -v name="$column" -v e="$expected" '
      NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) c = i; if (!c) exit 1; next }
      { d = ($c - e) / e; if (d < 0) d = -d; if (d > worst) worst = d; n++ }
      END { if (!c || n < 2) exit 1; printf "%.3g\n", worst }' "$table"); then
    fail "$name" "no column $column in $table"
    return
  fi
  if awk -v w="$worst" -v f="$fraction" 'BEGIN { exit !(w <= f) }'; then
    pass "$name"
  else
    fail "$name" "$column off by up to $worst of $expected"
  fi
}

# Build the program, and find ngspice and the kit
echo "suite_noise: building lasma_meas" >&2
if ! make -s meas >&2; then
  echo "FAIL noise_build"
  exit 1
fi
if ! command -v ngspice >/dev/null 2>&1; then
  echo "FAIL noise_tools (ngspice is not on PATH)"
  exit 1
fi
if [ ! -f "$models/osdi/bsimcmg.osdi" ] || [ ! -f "$models/ngspice/7nm_TT.pm" ]; then
  echo "FAIL noise_tools (no ASAP7 models under $models)"
  exit 1
fi
pass noise_tools
rm -rf "$cases"
mkdir -p "$cases"

# Write a deck of known noise into a held node
# x1 holds 1 kOhm and x2 a nested 1 kOhm beside 4 kOhm, so at 27 C their thermal currents are 4kT/R, 1.6576e-23 and
# 2.0720e-23 A^2/Hz. The kit transistor nt, a device of the instance's own, adds its channel and flicker noise.
printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/osdi/bsimcmg.osdi\n' "$models" >"$cases/.spiceinit"
cat >"$cases/groups.sp" <<DECK
* grouping case
.include $models/ngspice/7nm_TT.pm
.temp 27

.subckt holder a b
R1 a b 1k
.ends holder

.subckt pair a b
Xinner a b holder
R2 a b 4k
.ends pair

.subckt dut node gate
X1 node 0 holder
X2 node 0 pair
Nt node gate 0 0 nmos_rvt nfin=2
.ends dut

Xdut node gate dut
Vnode node_level 0 dc 0.35 ac 1
Vsense node node_level dc 0
Hsense sense 0 Vsense 1
Vgate gate 0 0.5

.control
set sqrnoise
set filetype=binary
noise v(sense) vnode dec 5 1k 1g 1
setplot previous
write groups.raw
echo GROUPS_END
.endc
.end
DECK
echo "suite_noise: ngspice on the grouping deck" >&2
if ! (cd "$cases" && ngspice -b groups.sp >groups.log 2>&1) || ! grep -q '^GROUPS_END' "$cases/groups.log" ||
  [ ! -s "$cases/groups.raw" ]; then
  fail noise_deck "ngspice did not reach the end; log in $cases/groups.log"
  echo "suite_noise: $failures failed" >&2
  exit 1
fi
pass noise_deck

# Group it as the model bench does
echo "suite_noise: grouping the plot" >&2
if ! output=$("$meas" noisegroups --raw "$cases/groups.raw" --instance xdut --out "$cases/groups.noise" \
  --sources "$cases/groups.sources" 2>"$cases/groups.errors"); then
  fail noise_grouping "$(head -n 1 "$cases/groups.errors")"
  echo "suite_noise: $failures failed" >&2
  exit 1
fi
figure() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' <<<"$output"; }
if [ "$(figure groups)" = 3 ] && [ "$(figure devices)" = 4 ] && [ "$(head -n 1 "$cases/groups.noise")" = "frequency nt x1 x2 total" ]; then
  pass noise_groups_by_instance
else
  fail noise_groups_by_instance "$(tr '\n' ' ' <<<"$output")$(head -n 1 "$cases/groups.noise")"
fi
if [ "$(head -n 1 "$cases/groups.sources")" = "frequency nt x1.r1 x2.r2 x2.xinner.r1 total" ]; then
  pass noise_sources_by_device
else
  fail noise_sources_by_device "$(head -n 1 "$cases/groups.sources")"
fi
if awk -v n="$(figure parts_named_twice)" 'BEGIN { exit !(n > 0) }'; then
  pass noise_parts_named_twice
else
  fail noise_parts_named_twice "no part name given twice by the kit's transistor"
fi

# Check the resistors' groups against 4kT/R, and the groups' sum against ngspice's own total
column_within noise_group_one_resistor "$cases/groups.noise" x1 1.6576e-23 0.01
column_within noise_group_nested_pair "$cases/groups.noise" x2 2.0720e-23 0.01
column_within noise_source_nested_resistor "$cases/groups.sources" x2.xinner.r1 1.6576e-23 0.01
if awk -v e="$(figure largest_total_error)" 'BEGIN { exit !(e != "" && e < 1e-6) }' &&
  awk 'NR > 1 { d = ($2 + $3 + $4 - $5) / $5; if (d < 0) d = -d; if (d > 1e-6) bad = 1; n++ } END { exit bad || n < 2 }' \
    "$cases/groups.noise"; then
  pass noise_groups_sum_to_total
else
  fail noise_groups_sum_to_total "largest_total_error = $(figure largest_total_error)"
fi

# The transistor's noise falls with frequency, as its flicker part does
if awk 'NR == 2 { low = $2 } NR > 2 { high = $2 } END { exit !(low > 0 && high > 0 && low > 10 * high) }' "$cases/groups.noise"; then
  pass noise_group_transistor_flicker
else
  fail noise_group_transistor_flicker "nt in $cases/groups.noise"
fi

echo "suite_noise: $failures failed" >&2
[ "$failures" -eq 0 ]
