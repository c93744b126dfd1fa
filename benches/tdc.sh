#!/usr/bin/env bash
# LASMA TDC bench
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder).
set -u
set -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# shellcheck source=benches/lib/common.sh
source "$root/benches/lib/common.sh"

# Ramps as fast as the loop deck's edges at tt, where ref_clk and fb_clk take 4.3 and 6.2 ps from 20 to 80%.
# The flip points move about 1.2 ps later with these ramps than with 20 ps ones, so the lock offset must be taken
# with them.
start_ramp_ps=7
stop_ramp_ps=10
period_ps=4000
gap_ps=300
# The flip search halves 16 ps brackets six times, so each flip lies within 0.125 ps of its midpoint: under 2% of
# the smallest tap (6.4 ps at ff), and two rounds of eight runs fewer than at 0.1 ps.
resolution_ps=0.25

# Print tap figures from 'flop flip_ps' lines
tdc_taps() {
  awk '
    NF == 0 || $1 ~ /^#/ { next }
    NF != 2 || $1 !~ /^[0-7]$/ || $2 !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ {
      print "error: line " NR " is not a flop index and a flip offset" > "/dev/stderr"; bad = 1; exit 1
    }
    ($1 in flip) { print "error: flop " $1 " given twice" > "/dev/stderr"; bad = 1; exit 1 }
    { flip[$1] = $2 + 0; n++ }
    END {
      if (bad) exit 1
      if (n != 8) { print "error: " n " flip points, need 8" > "/dev/stderr"; exit 1 }
      low = high = flip[1] - flip[0]
      for (i = 1; i < 7; i++) {
        tap = flip[i + 1] - flip[i]
        if (tap < low) low = tap
        if (tap > high) high = tap
      }
      printf "tap_ps = %.3f\n", (flip[7] - flip[0]) / 7
      printf "tap_min_ps = %.3f\n", low
      printf "tap_max_ps = %.3f\n", high
      printf "lock_offset_ps = %.3f\n", flip[4]
    }' "$1"
}

# Check the sign of decoded 'offset_ps in_range early late error' lines
# The phase error e is the offset less the lock offset (flop 4's flip), wrapped into [-T/2, T/2), and in range is
# allowed only for |e| <= span. In range the error is odd and must carry the sign of e, and a saturated word reads
# -9 early or +9 late. Within the flip search's resolution of the lock point either neighbour (-1 or +1) is right.
# Samples with e in [T/2 - band, T/2) are counted but not judged, because there the reference's falling edge has
# already reached tap 0 and the word reads early by design.
tdc_check() {
  local decoded=$1 lock=$2 period=$3 span=$4 band=$5 tolerance=$6
  awk -v lock="$lock" -v period="$period" -v span="$span" -v band="$band" -v tolerance="$tolerance" '
    function fail(why) { print "error: line " NR ": " why > "/dev/stderr"; bad = 1; exit 1 }
    NF == 0 { next }
    NF != 5 { fail("expected offset_ps in_range early late error") }
    $1 !~ /^-?[0-9]+(\.[0-9]*)?$/ { fail("offset is not a number") }
    {
      points++
      e = $1 - lock
      e -= period * int((e + period / 2) / period)
      while (e < -period / 2) e += period
      while (e >= period / 2) e -= period
      if (e >= period / 2 - band) { exempt++; next }
      wrong = 0
      if ($2 !~ /^[01]$/ || $3 !~ /^[01]$/ || $4 !~ /^[01]$/ || $5 !~ /^-?[0-9]+$/) wrong = 1
      else if ($2 + $3 + $4 != 1) wrong = 1
      else if ($3 == 1 && $5 != -9) wrong = 1
      else if ($4 == 1 && $5 != 9) wrong = 1
      else if ($2 == 1 && ($5 % 2 == 0 || $5 < -7 || $5 > 5)) wrong = 1
      else if ($2 == 1 && (e > span || e < -span)) wrong = 1
      else if (e <= tolerance && e >= -tolerance) { if ($2 != 1 || ($5 != 1 && $5 != -1)) wrong = 1 }
      else if (e < 0 && $5 >= 0) wrong = 1
      else if (e > 0 && $5 <= 0) wrong = 1
      if (wrong) {
        errors++
        printf "sign error: offset %s ps, e %.3f ps, decoded %s %s %s %s\n", $1, e, $2, $3, $4, $5 > "/dev/stderr"
      }
    }
    END {
      if (bad) exit 1
      if (points == 0) { print "error: no decoded sample" > "/dev/stderr"; exit 1 }
      printf "points = %d\n", points
      printf "sign_errors = %d\n", errors
      printf "exempt = %d\n", exempt
    }' "$decoded"
}

# Count words that are no thermometer
tdc_bubbles() {
  awk '$1 ~ /^#/ { next } NF == 2 { n++; if ($2 !~ /^(0*1*|1*0*)$/) b++ } END { if (n == 0) exit 1; printf "bubbles = %d\n", b }' "$1"
}

# Bracket each flop's flip from 'nominal pin word' runs
flip_brackets() {
  awk '{
      for (i = 0; i < 8; i++) {
        b = substr($3, 8 - i, 1)
        if (b == "x") { print "error: flop " i " undecided at " $1 " ps" > "/dev/stderr"; bad = 1; exit 1 }
        if (b == "0" && (!(i in lo) || $1 > lo[i])) lo[i] = $1
        if (b == "1" && (!(i in hi) || $1 < hi[i])) hi[i] = $1
      }
    }
    END {
      if (bad) exit 1
      for (i = 0; i < 8; i++) {
        if (!(i in lo) || !(i in hi)) { print "error: flop " i " never flips in the window" > "/dev/stderr"; exit 1 }
        if (lo[i] >= hi[i]) { print "error: flop " i " is not monotonic in the stop offset" > "/dev/stderr"; exit 1 }
        print i, lo[i], hi[i]
      }
    }' "$1"
}

case "${1:-run}" in
  taps) tdc_taps "${2:?flip file}"; exit ;;
  check) tdc_check "${2:?decoded file}" "${3:?lock ps}" "${4:?period ps}" "${5:?span ps}" "${6:?band ps}" "${7:?tolerance ps}"; exit ;;
  bubbles) tdc_bubbles "${2:?word file}"; exit ;;
  brackets) flip_brackets "${2:?run file}"; exit ;;
  run) ;;
  *) lasma_fail "unknown mode $1 (run, taps, check, bubbles, brackets)" ;;
esac

lasma_setup
decoder=$ROOT/rtl/lasma_tdc_decode.sv
harness=$ROOT/tb/tdc_decode_check.sv
for tool in iverilog vvp awk; do
  command -v "$tool" >/dev/null 2>&1 || lasma_fail "$tool is not on PATH"
done
for needed in "$decoder" "$harness"; do
  [ -e "$needed" ] || lasma_fail "missing $needed"
done
iverilog -g2012 -o "$WORK/tdc_decode.vvp" -s tdc_decode_check "$harness" "$decoder" \
  || lasma_fail "the decoder harness does not compile"

# Write the common part of a deck
deck_head() {
  cat <<DECK
* TDC bench $1
.include $HEADER
.include $NETLIST

* supply
Vsupply supply 0 {vdd}
Rsupply supply supply_l 1
Lsupply supply_l vdd 0.1n
Cdecouple vdd 0 {10p*cscale}

* start and stop through 100 ohm
Rstart start_source start 100
Rstop stop_source stop 100

* device and logic loads
Xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 lasma_tdc
DECK
  for i in 0 1 2 3 4 5 6 7; do
    echo "Cq$i q$i 0 {0.5f*cscale}"
  done
  for i in 0 1 2 3 4 5 6 7; do
    echo ".ic v(q$i)=0"
  done
}

# Run a deck of short transients
run_multi() {
  local deck=$1 expected=$2 log
  log=${deck%.sp}.log
  lasma_ngspice "$deck"
  grep -q '^TDCEND' "$log" || lasma_fail "ngspice did not reach the end of $(basename "$deck"); log in $log"
  if grep -qiE 'timestep too small|simulation\(s\) aborted|^ *meas .* failed' "$log"; then
    lasma_fail "ngspice failed in $(basename "$deck"); log in $log"
  fi
  [ "$(grep -c '^TDCRUN' "$log")" -eq "$expected" ] || lasma_fail "$(basename "$deck") printed too few runs; log in $log"
}

# Run one round of flip runs, a transient for each nominal offset
flip_round() {
  local round=$1 list=$2 deck count=0 offset stop_ps read_ps
  deck=$WORK/tdc_flip$round.sp
  {
    deck_head "flip round $round"
    cat <<DECK
.param offset=0 base=30e-12
Vstart start_source 0 pwl(0 0 'base' 0 'base+${start_ramp_ps}p' {vdd})
Vstop stop_source 0 pwl(0 0 'base+offset' 0 'base+offset+${stop_ramp_ps}p' {vdd})
.control
DECK
    # The first edge comes 30 ps after the start, or later by a negative offset, and the flops get 160 ps after
    # the stop edge to settle.
    while read -r offset; do
      base_ps=$(awk -v o="$offset" 'BEGIN { printf "%.3f", 30 + (o < 0 ? -o : 0) }')
      stop_ps=$(awk -v b="$base_ps" -v o="$offset" 'BEGIN { printf "%.3f", b + (o > 0 ? o : 0) + 160 }')
      read_ps=$(awk -v s="$stop_ps" 'BEGIN { printf "%.3f", s - 2 }')
      cat <<DECK
destroy all
alterparam offset=${offset}e-12
alterparam base=${base_ps}e-12
reset
tran 0.5p ${stop_ps}p
let tl = 0
let tl = time[length(time)-1]
let vth = v(vdd)[0]/2
let ts = -1
meas tran ts when v(start)=\$&vth rise=1
let tp = -1
meas tran tp when v(stop)=\$&vth rise=1
DECK
      for i in 0 1 2 3 4 5 6 7; do
        echo "let a$i = -9"
        echo "meas tran a$i find v(q$i) at=${read_ps}p"
      done
      echo "echo \"TDCRUN $offset ${stop_ps} \$&tl \$&vth \$&ts \$&tp \$&a0 \$&a1 \$&a2 \$&a3 \$&a4 \$&a5 \$&a6 \$&a7\""
      count=$((count + 1))
    done <"$list"
    echo "echo TDCEND"
    echo ".endc"
    echo ".end"
  } >"$deck"
  lasma_log "flip round $round, $count runs"
  run_multi "$deck" "$count"

  # Keep 'nominal pin word' for each run, word q7 first
  awk '/^TDCRUN/ {
      stop = $3 * 1e-12; tl = $4; vth = $5; vdd = 2 * vth
      if (tl < stop * 0.999 || $6 < 0 || $7 < 0) { print "error: run at " $2 " ps incomplete" > "/dev/stderr"; exit 1 }
      word = ""
      for (i = 15; i >= 8; i--) {
        if ($i <= -9) { print "error: run at " $2 " ps lost q" > "/dev/stderr"; exit 1 }
        word = word ($i > 0.75 * vdd ? "1" : $i < 0.25 * vdd ? "0" : "x")
      }
      printf "%s %.4f %s\n", $2, ($7 - $6) * 1e12, word
    }' "${deck%.sp}.log" >>"$WORK/tdc_runs.txt" || lasma_fail "flip round $round unreadable"
}

# Find the flip points
lasma_log "finding the flip points of the eight flops"
: >"$WORK/tdc_runs.txt"
# The first round's grid runs from -48 to 160 ps in 16 ps steps, about twice the span of the flips at every corner
# (flop 0 at 2 to 4 ps, flop 7 at 47 to 82 ps in the tdc bench's runs).
seq -48 16 160 >"$WORK/tdc_list0.txt"
flip_round 0 "$WORK/tdc_list0.txt"
round=0
while :; do
  flip_brackets "$WORK/tdc_runs.txt" >"$WORK/tdc_brackets.txt" || lasma_fail "flip search failed"
  awk -v r="$resolution_ps" '$3 - $2 > r { printf "%.4f\n", ($2 + $3) / 2 }' "$WORK/tdc_brackets.txt" \
    | sort -g | awk -v r="$resolution_ps" 'NR == 1 || $1 - last > r / 2 { print; last = $1 }' >"$WORK/tdc_list.txt"
  [ -s "$WORK/tdc_list.txt" ] || break
  round=$((round + 1))
  [ "$round" -le 12 ] || lasma_fail "flip search did not converge"
  flip_round "$round" "$WORK/tdc_list.txt"
done

# Place each flip halfway between its bracketing runs, in pin offsets
awk 'NR == FNR { pin[$1 + 0] = $2; next } { printf "%d %.4f\n", $1, (pin[$2 + 0] + pin[$3 + 0]) / 2 }' \
  "$WORK/tdc_runs.txt" "$WORK/tdc_brackets.txt" >"$WORK/tdc_flips.txt"
tdc_taps "$WORK/tdc_flips.txt" >"$WORK/tdc_taps.txt" || lasma_fail "tap figures failed"
cat "$WORK/tdc_taps.txt"

# Stop here when only the taps are wanted (settling bench)
if [ "${LASMA_TDC_PART:-all}" = taps ]; then
  echo "cpu_s = $(lasma_cpu_total)"
  exit 0
fi
lock=$(lasma_get "$WORK/tdc_taps.txt" lock_offset_ps)
tap_min=$(lasma_get "$WORK/tdc_taps.txt" tap_min_ps)
tap_max=$(lasma_get "$WORK/tdc_taps.txt" tap_max_ps)
flip0=$(awk '$1 == 0 { print $2 }' "$WORK/tdc_flips.txt")
flip7=$(awk '$1 == 7 { print $2 }' "$WORK/tdc_flips.txt")
shift_ps=$(awk '{ s += $2 - $1; n++ } END { printf "%.4f", s / n }' "$WORK/tdc_runs.txt")

# Place sweep targets, fine where either start edge crosses the line, and schedule a stop pulse for each, one gap apart
first_ps=400
"$MEAS" tdcschedule --flip-first-ps "$flip0" --flip-last-ps "$flip7" --tap-min-ps "$tap_min" --tap-max-ps "$tap_max" \
  --period-ps "$period_ps" --shift-ps "$shift_ps" --gap-ps "$gap_ps" --first-ps "$first_ps" \
  --out "$WORK/tdc_schedule.txt" >"$WORK/tdc_schedule_figures.txt" || lasma_fail "cannot schedule the sweep's stop edges"
samples=$(lasma_get "$WORK/tdc_schedule_figures.txt" stops)
lasma_log "sweep: $samples stop edges over $(lasma_get "$WORK/tdc_schedule_figures.txt" periods) reference periods"

# Run the sweep in three parts, side by side where the thread budget allows
# Each part takes a third of the reference periods, its times moved back by whole periods, so that every stop edge
# keeps its offset from the start edge and the flops start from the same held levels; the count is fixed, so the
# words do not depend on the machine.
parts=3
# usage: sweep_part INDEX; reads tdc_sweep_INDEX.schedule ('period target time_ps', periods from 0), leaves
# tdc_words_INDEX.txt
sweep_part() {
  local index=$1 name deck count last_ps stop_time_ps vth
  name=tdc_sweep_$index
  deck=$WORK/$name.sp
  count=$(wc -l <"$WORK/$name.schedule")
  last_ps=$(awk 'END { print $3 }' "$WORK/$name.schedule")
  stop_time_ps=$(awk -v l="$last_ps" -v g="$gap_ps" 'BEGIN { printf "%.3f", l + g }')
  {
    deck_head "sweep over one reference period, part $index"
    echo "Vstart start_source 0 pulse(0 {vdd} ${first_ps}p ${start_ramp_ps}p ${start_ramp_ps}p $((period_ps / 2 - start_ramp_ps))p ${period_ps}p)"
    echo "Vstop stop_source 0 pwl(0 0"
    awk -v r="$stop_ramp_ps" -v g="$gap_ps" '{ printf "+ %.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0\n", $3, $3 + r, $3 + g / 2, $3 + g / 2 + r }' \
      "$WORK/$name.schedule"
    echo "+ )"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p ${stop_time_ps}p 0 1p"
    echo "let tl = 0"
    echo "let tl = time[length(time)-1]"
    echo "let vth = v(vdd)[0]/2"
    echo "echo \"TDCSWEEP ${stop_time_ps} \$&tl \$&vth\""
    echo "wrdata $name.txt v(start) v(stop)"
    awk -v stop="$stop_time_ps" '{ t[NR] = $3 } END { for (j = 1; j <= NR; j++) printf "%d %.3f\n", j, (j < NR ? t[j + 1] - 10 : stop - 2) }' \
      "$WORK/$name.schedule" | while read -r j read_ps; do
        for i in 0 1 2 3 4 5 6 7; do
          echo "let a$i = -9"
          echo "meas tran a$i find v(q$i) at=${read_ps}p"
        done
        echo "echo \"TDCRUN $j \$&a0 \$&a1 \$&a2 \$&a3 \$&a4 \$&a5 \$&a6 \$&a7\""
      done
    echo "echo TDCEND"
    echo ".endc"
    echo ".end"
  } >"$deck"
  lasma_log "sweep part $index: $count stop edges, transient to ${stop_time_ps} ps"
  run_multi "$deck" "$count"

  # Read offsets from the pin crossings and words from the held levels
  vth=$(awk '/^TDCSWEEP/ { if ($3 < $2 * 1e-12 * 0.999) exit 1; print $4 }' "$WORK/$name.log")
  [ -n "$vth" ] || lasma_fail "sweep part $index did not reach its end"
  "$MEAS" edges --wave "$WORK/$name.txt" --signal 'v(start)' --vth "$vth" >"$WORK/${name}_start_edges.txt" \
    || lasma_fail "start edges failed in sweep part $index"
  "$MEAS" edges --wave "$WORK/$name.txt" --signal 'v(stop)' --vth "$vth" >"$WORK/${name}_stop_edges.txt" \
    || lasma_fail "stop edges failed in sweep part $index"
  [ "$(wc -l <"$WORK/${name}_stop_edges.txt")" -eq "$count" ] \
    || lasma_fail "stop edge count differs from the schedule in sweep part $index"
  awk -v vth="$vth" '
    FILENAME == ARGV[1] { start[FNR - 1] = $1; next }
    FILENAME == ARGV[2] { stop[FNR] = $1; next }
    FILENAME == ARGV[3] { period[FNR] = $1; next }
    /^TDCRUN/ {
      j = $2; k = period[j]
      if (!(k in start)) { print "error: no start edge for period " k > "/dev/stderr"; exit 1 }
      word = ""
      for (i = 10; i >= 3; i--) {
        if ($i <= -9) { print "error: sample " j " lost q" > "/dev/stderr"; exit 1 }
        word = word ($i > 1.5 * vth ? "1" : $i < 0.5 * vth ? "0" : "x")
      }
      printf "%.3f %s\n", (stop[j] - start[k]) * 1e12, word
    }' "$WORK/${name}_start_edges.txt" "$WORK/${name}_stop_edges.txt" "$WORK/$name.schedule" "$WORK/$name.log" \
    >"$WORK/tdc_words_$index.txt" || lasma_fail "sweep words of part $index unreadable"
  [ "$(wc -l <"$WORK/tdc_words_$index.txt")" -eq "$count" ] || lasma_fail "sweep words of part $index missing"
}

# Cut the schedule into parts of whole periods
"$MEAS" sweepparts --schedule "$WORK/tdc_schedule.txt" --parts "$parts" --period-ps "$period_ps" \
  --out-prefix "$WORK/tdc_sweep_" >"$WORK/tdc_sweep_parts.txt" || lasma_fail "cannot cut the sweep into $parts parts"
trap lasma_kill_jobs EXIT
jobs=$(lasma_jobs "$parts") || exit 1
for index in $(seq 1 "$parts"); do
  lasma_pool_start "$jobs" "a sweep part" sweep_part "$index"
done
lasma_pool_wait "a sweep part"
trap - EXIT
for index in $(seq 1 "$parts"); do cat "$WORK/tdc_words_$index.txt"; done >"$WORK/tdc_words.txt"
[ "$(wc -l <"$WORK/tdc_words.txt")" -eq "$samples" ] || lasma_fail "sweep words missing"

# Decode with the logic's decoder and check the sign
lasma_log "decoding $samples words with the logic's decoder and checking their sign"
vvp -n "$WORK/tdc_decode.vvp" +words="$WORK/tdc_words.txt" +out="$WORK/tdc_decoded.txt" >"$WORK/tdc_decode.log" 2>&1 \
  || lasma_fail "decode failed; log in $WORK/tdc_decode.log"
span=$(awk -v a="$flip0" -v b="$flip7" -v t="$tap_max" 'BEGIN { printf "%.3f", (b - a) / 2 + t }')
band=$(awk -v a="$flip0" -v l="$lock" -v t="$tap_max" 'BEGIN { printf "%.3f", l - a + t }')
tdc_check "$WORK/tdc_decoded.txt" "$lock" "$period_ps" "$span" "$band" "$resolution_ps" || lasma_fail "sign check failed"
tdc_bubbles "$WORK/tdc_words.txt" || lasma_fail "bubble count failed"
echo "cpu_s = $(lasma_cpu_total)"
lasma_cpu_figures
