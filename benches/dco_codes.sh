#!/usr/bin/env bash
# LASMA DCO frequency at stepped codes
# Outside signoff, LASMA_HEADER names the corner's header (models, .temp, .param vdd vdda cscale wscale) and
# LASMA_NETLIST a netlist holding lasma_dco, lasma_buf and the kit cells they use, with devices named N.
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup

usage="usage: dco_codes.sh OUT_TABLE c m f [c m f ...]"
out=${1:?$usage}
shift
[ $# -ge 3 ] && [ $(($# % 3)) -eq 0 ] || lasma_fail "$usage"
for code in "$@"; do
  [[ $code =~ ^[0-9]+$ ]] && [ "$code" -le 63 ] || lasma_fail "code '$code' is not an integer from 0 to 63"
done
name=$(basename "$out")
name=dco_${name%.*}
banks=$ROOT/spice/lasma_dco_banks.inc
[ -e "$banks" ] || lasma_fail "missing $banks (run make banks)"

# Read the corner
vdd=$(lasma_param vdd)
vdda=$(lasma_param vdda)
cscale=$(lasma_param cscale)
wscale=$(lasma_param wscale)
process=${SIGNOFF_PROCESS:-$(grep -oiE '7nm_(tt|ss|ff)' "$HEADER" | head -n 1 | cut -c5-)}
process=$(echo "$process" | tr '[:upper:]' '[:lower:]')

# Pick the ring constants
# The period is estimated as k * (d + C), with C the node load that the banks present at the codes. k and d
# were fitted to transistor runs of this design; DCO_CODES_FIT="k_ps_per_ff d_ff" gives values fitted at
# this corner instead, and the holds then need less margin.
case $process in
  tt) k=1.923 d=42.45 margin=1.12 ;;
  ss) k=2.559 d=37.68 margin=1.12 ;;
  ff) k=1.419 d=49.72 margin=1.12 ;;
  *) k=1.923 d=42.45 margin=1.8 ;;
esac
if [ -n "${DCO_CODES_FIT:-}" ]; then
  read -r k d <<<"$DCO_CODES_FIT"
  margin=1.08
fi
margin=${DCO_CODES_MARGIN:-$margin}
echo "$k $d" >"$WORK/$name.constants"
periods=${DCO_CODES_PERIODS:-4}
steps=${DCO_CODES_STEPS:-50}
settle=${DCO_CODES_SETTLE:-0.5}
hold=${DCO_CODES_HOLD:-0}
[[ $hold =~ ^[0-9.]+([eE][+-]?[0-9]+)?$ ]] || lasma_fail "DCO_CODES_HOLD '$hold' is not a time in seconds"
extra=${DCO_CODES_EXTRA:-}
[ -z "$extra" ] || [ -f "$extra" ] || lasma_fail "missing $extra (DCO_CODES_EXTRA)"

# Estimate each code set's period
printf '%s %s %s\n' "$@" >"$WORK/$name.codes"
"$MEAS" ringestimate --codes "$WORK/$name.codes" --banks "$banks" --cscale "$cscale" --wscale "$wscale" --k "$k" --d "$d" \
  >"$WORK/$name.est" || lasma_fail "cannot estimate the periods from the bank values in $banks"

# Lay out the holds
# Each hold gives DCO_CODES_SETTLE cycles to settle (half a cycle unless set), half a cycle for the probe's
# first crossing and the measured periods, all stretched by the margin. The step gives the fastest code
# set its steps a cycle. A ring slower than its estimate by more than the margin leaves a hold short of cycles;
# the script then exits with 3, so that a caller (with DCO_CODES_RETRY=1) can run it again with a larger
# DCO_CODES_MARGIN. DCO_CODES_HOLD gives every hold a length in seconds instead, and the first hold then starts at
# time zero, so that the codes change at whole multiples of it.
"$MEAS" codeholds --estimate "$WORK/$name.est" --periods "$periods" --margin "$margin" --steps "$steps" \
  --settle "$settle" --hold "$hold" >"$WORK/$name.holds" || lasma_fail "cannot lay out the holds of $WORK/$name.est"
# DCO_CODES_STEP sets the step in seconds instead, to match another run's.
step=${DCO_CODES_STEP:-}
[ -n "$step" ] || step=$(awk '$1 == "step" { print $2 }' "$WORK/$name.holds")
echo "step $step" >"$WORK/$name.step"
stop=$(awk '$1 != "step" { s = $2 } END { print s }' "$WORK/$name.holds")
paste -d ' ' "$WORK/$name.est" <(grep -v '^step' "$WORK/$name.holds") >"$WORK/$name.rows"

# Stop at the layout when asked
# With DCO_CODES_PLAN=1 nothing runs, so a caller can read the step that a whole list takes and run the list in
# parts at that step.
[ "${DCO_CODES_PLAN:-0}" != 1 ] || exit 0

# Write the code sources
# Every bit is a PWL that ramps in 20 ps at the start of a hold and runs 1 ns past the stop.
sources=$(awk -v vdd="$vdd" -v stop="$stop" '
  { code[NR, 1] = $1; code[NR, 2] = $2; code[NR, 3] = $3; begin[NR] = $6; n = NR }
  END {
    split("c m f", bankname, " ")
    for (b = 1; b <= 3; b++) for (bit = 0; bit < 6; bit++) {
      pin = bankname[b] bit
      level = int(code[1, b] / 2 ^ bit) % 2
      line = sprintf("V%s %s_s 0 PWL(0 %g", pin, pin, level * vdd)
      for (i = 2; i <= n; i++) {
        next_level = int(code[i, b] / 2 ^ bit) % 2
        if (next_level == level) continue
        line = line sprintf(" %.6e %g %.6e %g", begin[i], level * vdd, begin[i] + 20e-12, next_level * vdd)
        level = next_level
      }
      line = line sprintf(" %.6e %g)", stop + 1e-9, level * vdd)
      print line
      printf "R%s %s_s %s 1k\n", pin, pin, pin
    }
  }' "$WORK/$name.rows")

# Write the deck
# DCO_CODES_EXTRA names a file of control lines (extra probes or measures) that the deck runs after the transient.
deck=$WORK/$name.sp
wave=$WORK/$name.txt
while IFS= read -r line; do
  case $line in
    @SOURCES@) printf '%s\n' "$sources" ;;
    @EXTRA@) [ -z "$extra" ] || cat "$extra" ;;
    *)
      line=${line//@HEADER@/$HEADER}
      line=${line//@NETLIST@/$NETLIST}
      line=${line//@BANKS@/$banks}
      line=${line//@STEP@/$step}
      line=${line//@STOP@/$stop}
      line=${line//@WAVE@/$wave}
      printf '%s\n' "$line"
      ;;
  esac
done <"$ROOT/benches/dco_codes.sp" >"$deck"

# Run the transient
rows=$(($# / 3))
lasma_log "$name: $rows code sets to ${stop}s, step ${step}s, $process corner"
lasma_log "ngspice $(basename "$deck") to ${stop}s"
# ngspice exits with 1 when it finds no operating point, so this first run may fail; lasma_check_run judges the run
lasma_ngspice "$deck" || true

# Start from the initial conditions alone when there is no operating point
# Newton found none for one code set at ff (a singular matrix inside a main unit), so such a deck runs again with
# uic and the supply set too; the first hold begins after six cycles and half a nanosecond of settling either way.
if grep -q 'Transient op failed' "${deck%.sp}.log"; then
  lasma_log "$name: no operating point at the first code set; running again from the initial conditions"
  sed -i -e 's/^\(tran .*\)$/\1 uic/' -e 's/^\(\.ic .*\)$/\1 v(vdda)={vdda}/' "$deck"
  lasma_ngspice "$deck"
fi
lasma_check_run "$deck" "$wave" "$stop"
# ngspice's own "Total analysis time" counts elapsed seconds, which exceed the CPU when runs share the cores, so the
# run's CPU is its user and system time.
cpu=$CPU_TOTAL
echo "$cpu" >"$WORK/$name.cpu"

# Find the probe's crossings
# |p0 - p180| rises through mid-rail twice a cycle, so an odd count of crossings spans whole cycles
# whatever the difference between the ring's rising and falling halves.
half=$(awk -v v="$vdda" 'BEGIN { printf "%.6g", v / 2 }')
"$MEAS" edges --wave "$wave" --signal probe --vth "$half" >"$WORK/$name.edges" \
  || lasma_fail "lasma_meas found no crossings in $wave"

# Pick a window of whole cycles in every hold
# With DCO_CODES_RETRY=1 the caller runs again on a short hold, so the line is a note and not an error.
"$MEAS" holdwindows --edges "$WORK/$name.edges" --rows "$WORK/$name.rows" --periods "$periods" --settle "$settle" \
  --out "$WORK/$name.schedule" >"$WORK/$name.windows" || lasma_fail "cannot place the windows of $WORK/$name.rows"
if [ "$(lasma_get "$WORK/$name.windows" short_holds)" != 0 ]; then
  short=$(awk '$1 ~ /^short_(coarse|middle|fine)$/ { printf " %s", $3 }' "$WORK/$name.windows")
  note=error
  [ "${DCO_CODES_RETRY:-0}" != 1 ] || note="[dco_codes] short hold"
  echo "$note: code set$short: fewer than $periods cycles in its hold; raise DCO_CODES_MARGIN" >&2
  exit 3
fi

# Measure and halve the probe's rate
"$MEAS" windows --wave "$wave" --signal probe --vth "$half" --schedule "$WORK/$name.schedule" >"$WORK/$name.rate" \
  || lasma_fail "lasma_meas could not measure the windows of $wave"
awk -v rows="$rows" '
  NF != 4 || $4 !~ /^[0-9.eE+-]+$/ { bad = 1 }
  { printf "%d %d %d %.6f\n", $1, $2, $3, $4 / 2; n++ }
  END { if (bad || n != rows) exit 1 }' "$WORK/$name.rate" >"$out" \
  || lasma_fail "lasma_meas gave an unexpected table in $WORK/$name.rate"
lasma_log "wrote $rows rows to $out, ngspice ${cpu}s"
