#!/usr/bin/env bash
# LASMA TDC flip points with the TDC's own drivers
# Run by the model bench: flips.sh RING_WAVE RING_HZ, in a run folder of its own. lasma_detector is driven as the
# loop drives it: the receiver from a reference source, the retiming flop's clock buffer from p45 replayed from the
# ring run's wave, and the flop's data from a divider-output source. LASMA_FLIPS_STEP_PS sets the largest time step
# in ps, for a convergence run, and LASMA_FLIPS_RESOLUTION_PS the bracket width (0.03125 for the time-step record).
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup

wave=${1:?usage: flips.sh RING_WAVE RING_HZ}
ring_hz=${2:?usage: flips.sh RING_WAVE RING_HZ}
[ -s "$wave" ] || lasma_fail "no ring wave $wave"
# Halving the 0.5 ps step moved no flip by more than 0.034 ps at tt, ss or ff (the time-step section of the TDC
# flip record). A check in every run would cost one and a half times the bench again, so the record stands.
step_ps=${LASMA_FLIPS_STEP_PS:-0.5}
# Brackets of 1/16 ps put every flip within 1/32 ps of its midpoint. The time-step record used 1/32 ps.
resolution_ps=${LASMA_FLIPS_RESOLUTION_PS:-0.0625}
# The word is read twice after the sampling edge. A run in which a flop still moved between the reads is run again
# with the reads at 218 and 193 ps, and one that has not resolved then fails the search.
read_ps=120
early_read_ps=100
# Inner flops are bracketed this far either side of the line through flops 0 and 7
predict_ps=0.25
# Each run resets the circuit, so the runs of a round can be dealt over any number of decks
decks=$(lasma_jobs 4) || exit 1
vdd=$(lasma_param vdd)
vdda=$(lasma_param vdda)
half_ring=$(awk -v v="$vdda" 'BEGIN { printf "%.6g", v / 2 }')
flips=$ROOT/benches/lib/flips.sh
lasma_log "flip points at a ${step_ps} ps step, brackets of $resolution_ps ps"

# Replay two ring periods of p45, from a quarter period after a rise, so that the clock buffer starts low
read -r from_s period_s <<<"$(awk -v f="$ring_hz" 'BEGIN { printf "%.6e %.6e\n", 2.5 / f, 1 / f }')"
"$MEAS" edges --wave "$wave" --signal 'v(p45)' --vth "$half_ring" --from "$from_s" >"$WORK/p45_rises.txt" \
  || lasma_fail "no rise of p45 in $wave"
start_s=$(awk -v p="$period_s" 'NR == 1 { printf "%.6e\n", $1 + p / 4 }' "$WORK/p45_rises.txt")
[ -n "$start_s" ] || lasma_fail "no rise of p45 after ${from_s}s in $wave"
awk -v from="$start_s" -v to="$(awk -v s="$start_s" -v p="$period_s" 'BEGIN { print s + 2.1 * p }')" '
  NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(p45)") column = i; if (!column) exit 1; next }
  $1 >= from && $1 <= to { printf "+ %.6e %.6e\n", $1 - from, $column; n++ }
  END { if (n < 100) exit 1 }' "$wave" >"$WORK/p45_replay.txt" || lasma_fail "no p45 waveform to replay in $wave"

# Place the sampling edges and the divider's pulse
# p45 falls twice in the replay. The first fall samples the divider output high and the flop drives fb_clk low, as
# in every cycle that ends no count; the second samples the active-low pulse and fb_clk rises: the stop edge.
awk -v s="$start_s" -v p="$period_s" 'NR > 1 { t = $1 - s; if (t > 0 && t < 2.1 * p) print t }' "$WORK/p45_rises.txt" \
  | head -n 2 >"$WORK/p45_replay_rises.txt"
[ "$(wc -l <"$WORK/p45_replay_rises.txt")" -eq 2 ] || lasma_fail "the replay does not hold two rises of p45"
read -r pulse_s pulse_end_s <<<"$(tr '\n' ' ' <"$WORK/p45_replay_rises.txt")"
sample_s=$(awk -v a="$pulse_s" -v b="$pulse_end_s" 'BEGIN { printf "%.6e\n", (a + b) / 2 }')

# Reference delay for a nominal offset
# Every run replays the first ring period. A start just before the sampling edge's p45 rise, with fb_clk and the
# retiming flop's nodes set by .ic, moved every flip at ss by about -0.11 ps, because the TDC must see fb_clk driven
# low by the first fall of p45.
ref_delay() { awk -v s="$sample_s" -v o="$1" 'BEGIN { printf "%.6e", s - 50e-12 - o * 1e-12 }'; }

# Write one round's deck, a transient for each nominal offset
# The nominal offset moves the reference's edge against the sampling edge; the pin offset is measured in each run.
# usage: flip_deck NAME LIST READ_PS EARLY_READ_PS
flip_deck() {
  local name=$1 list=$2 read_ps=$3 early_read_ps=$4 offset stop_s read_s early_s
  stop_s=$(awk -v s="$sample_s" -v r="$read_ps" 'BEGIN { printf "%.6e", s + (r + 2) * 1e-12 }')
  read_s=$(awk -v s="$sample_s" -v r="$read_ps" 'BEGIN { printf "%.6e", s + r * 1e-12 }')
  early_s=$(awk -v s="$sample_s" -v r="$early_read_ps" 'BEGIN { printf "%.6e", s + r * 1e-12 }')
  {
    cat <<DECK
* LASMA TDC flips with the receiver and retiming flop, $name
.include $HEADER
.include $NETLIST
.include $ROOT/spice/lasma_top.sp
* The retiming flop's dynamic nodes float at the operating point; 10 Gohm to ground defines them, far below any
* device's conductance.
.option rshunt=1e10

* supplies through 1 ohm and 0.1 nH, with the top level's decoupling
Vdd_src vdd_s 0 {vdd}
Rdd vdd_s vdd_l 1
Ldd vdd_l vdd 0.1n
Cdd vdd 0 {10p*cscale}
Vdda_src vdda_s 0 {vdda}
Rdda vdda_s vdda_l 1
Ldda vdda_l vdda 0.1n
Cdda vdda 0 {20p*cscale}

* reference, 100 ps edge through 100 ohm
.param ref_delay=100p
Vref ref_s 0 pwl(0 0 'ref_delay' 0 'ref_delay+100p' {vdd})
Rref ref_s ref_in 100

* p45 as the ring drove it
Vp45 p45 0 pwl(
$(cat "$WORK/p45_replay.txt")
+ )

* divider output, high, then its active-low pulse about the second sampling edge
Vdiv div_out 0 pwl(0 {vdd} $(awk -v a="$pulse_s" -v b="$pulse_end_s" 'BEGIN { printf "%.6e {vdd} %.6e 0 %.6e 0 %.6e {vdd}", a - 10e-12, a + 10e-12, b - 10e-12, b + 10e-12 }'))

Xdet ref_in p45 div_out ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 lasma_detector
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0

.control
DECK
    # The receiver's input reaches half supply 50 ps after ref_delay, which must come after the replay's start
    while read -r offset; do
      awk -v d="$(ref_delay "$offset")" 'BEGIN { exit !(d > 0) }' || lasma_fail "offset $offset ps starts before the replay"
      cat <<DECK
destroy all
alterparam ref_delay=$(ref_delay "$offset")
reset
tran ${step_ps}p $stop_s 0 ${step_ps}p
let last = 0
let last = time[length(time)-1]
let vth = v(vdd)[0]/2
let tr = -1
meas tran tr when v(ref_clk)=\$&vth rise=1
let tf = -1
meas tran tf when v(fb_clk)=\$&vth rise=1
DECK
      for i in 0 1 2 3 4 5 6 7; do
        echo "let a$i = -9"
        echo "meas tran a$i find v(q$i) at=$read_s"
        echo "let e$i = -9"
        echo "meas tran e$i find v(q$i) at=$early_s"
      done
      echo "echo \"FLIPRUN $offset $(awk -v s="$stop_s" 'BEGIN { printf "%.3f", s * 1e12 }') \$&last \$&vth \$&tr \$&tf $sample_s \$&a0 \$&a1 \$&a2 \$&a3 \$&a4 \$&a5 \$&a6 \$&a7 \$&e0 \$&e1 \$&e2 \$&e3 \$&e4 \$&e5 \$&e6 \$&e7\""
    done <"$list"
    echo "echo FLIPEND"
    echo ".endc"
    echo ".end"
  } >"$WORK/$name.sp"
}

# Check one deck's log and add its resolved runs to flip_runs.txt
# usage: flip_read NAME; returns 3 when a flop had not resolved in some run, whose nominal offsets go to NAME.unresolved
flip_read() {
  local name=$1 log=$WORK/$1.log status=0
  grep -q '^FLIPEND' "$log" || lasma_fail "ngspice did not reach the end of $name.sp; log in $log"
  if grep -qiE 'timestep too small|simulation\(s\) aborted|^ *meas .* failed|^error' "$log"; then
    lasma_fail "ngspice failed in $name.sp; log in $log"
  fi
  [ "$(grep -c '^FLIPRUN' "$log")" -eq "$(wc -l <"$WORK/$name.list")" ] || lasma_fail "$name.sp printed too few runs; log in $log"
  rm -f "$WORK/$name.unresolved"
  bash "$flips" runs "$log" "$WORK/$name.unresolved" >"$WORK/$name.runs" 2>"$WORK/$name.err" || status=$?
  [ "$status" -eq 0 ] || [ "$status" -eq 3 ] || lasma_fail "runs of $name.sp unreadable: $(cat "$WORK/$name.err")"
  cat "$WORK/$name.runs" >>"$WORK/flip_runs.txt"
  return "$status"
}

# Run one round, its offsets dealt over up to four decks side by side
# usage: flip_round ROUND LIST; adds the round's 'nominal pin word' lines to flip_runs.txt
# A run in which a flop had not resolved is run again alone with the long reads, not its whole deck.
flip_round() {
  local round=$1 list=$2 count parts part name pids=()
  count=$(wc -l <"$list")
  parts=$((count < decks ? count : decks))
  for part in $(seq 1 "$parts"); do
    name=flips_${round}_$part
    awk -v p="$parts" -v k="$part" '(NR - 1) % p == k - 1' "$list" >"$WORK/$name.list"
    flip_deck "$name" "$WORK/$name.list" "$read_ps" "$early_read_ps"
    lasma_ngspice "$WORK/$name.sp" &
    pids+=($!)
  done
  lasma_log "round $round: $count runs in $parts decks"
  for part in $(seq 1 "$parts"); do
    wait "${pids[$((part - 1))]}" || lasma_fail "ngspice failed on flips_${round}_$part.sp"
  done
  for part in $(seq 1 "$parts"); do
    name=flips_${round}_$part
    flip_read "$name" && continue
    lasma_log "$name: $(tr '\n' ' ' <"$WORK/$name.err"); running $(wc -l <"$WORK/$name.unresolved") of its runs again with the long reads"
    cp "$WORK/$name.unresolved" "$WORK/${name}_long.list"
    flip_deck "${name}_long" "$WORK/${name}_long.list" 218 193
    lasma_ngspice "$WORK/${name}_long.sp" || lasma_fail "ngspice failed on ${name}_long.sp"
    flip_read "${name}_long" || lasma_fail "${name}_long.sp: $(cat "$WORK/${name}_long.err")"
  done
}

# Place the grid from one run's pin offset
# The first run measures how far the pin offset lies from the nominal one, and the grid then covers pin offsets
# from -24 to 120 ps in 16 ps steps, about twice the span of the flips at every corner.
: >"$WORK/flip_runs.txt"
echo 40 >"$WORK/flips_list_0.txt"
flip_round 0 "$WORK/flips_list_0.txt"
shift_ps=$(awk 'NR == 1 { printf "%.3f", $2 - $1 }' "$WORK/flip_runs.txt")
awk -v s="$shift_ps" 'BEGIN { for (p = -24; p <= 120; p += 16) printf "%.3f\n", p - s }' >"$WORK/flips_list_1.txt"
flip_round 1 "$WORK/flips_list_1.txt"

# Halve the brackets of the given flops until each is within the resolution
# usage: flip_halve PATTERN, a pattern on the flop number
round=1
flip_halve() {
  while :; do
    bash "$ROOT/benches/tdc.sh" brackets "$WORK/flip_runs.txt" >"$WORK/flip_brackets.txt" || lasma_fail "flip search failed"
    awk -v f="$1" '$1 ~ f' "$WORK/flip_brackets.txt" >"$WORK/flip_brackets_halved.txt"
    bash "$flips" next "$WORK/flip_brackets_halved.txt" "$resolution_ps" >"$WORK/flips_list.txt" \
      || lasma_fail "no next round"
    [ -s "$WORK/flips_list.txt" ] || break
    round=$((round + 1))
    [ "$round" -le 24 ] || lasma_fail "flip search did not converge"
    cp "$WORK/flips_list.txt" "$WORK/flips_list_$round.txt"
    flip_round "$round" "$WORK/flips_list_$round.txt"
  done
}

# Find flops 0 and 7, bracket the inner flops about the line through them, and halve every bracket
flip_halve '^[07]$'
bash "$flips" predict "$WORK/flip_brackets.txt" "$predict_ps" >"$WORK/flips_list.txt" || lasma_fail "no inner brackets"
if [ -s "$WORK/flips_list.txt" ]; then
  round=$((round + 1))
  cp "$WORK/flips_list.txt" "$WORK/flips_list_$round.txt"
  flip_round "$round" "$WORK/flips_list_$round.txt"
fi
flip_halve '^[0-7]$'

# Place the flips and print the taps
bash "$flips" place "$WORK/flip_runs.txt" "$WORK/flip_brackets.txt" >"$WORK/tdc_flips.txt" || lasma_fail "cannot place the flips"
bash "$ROOT/benches/tdc.sh" taps "$WORK/tdc_flips.txt" || lasma_fail "tap figures failed"
awk '{ printf "flip%d_ps = %s\n", $1, $2 }' "$WORK/tdc_flips.txt"
echo "flip_runs = $(wc -l <"$WORK/flip_runs.txt")"
echo "flip_step_ps = $step_ps"
echo "cpu_s = $(lasma_cpu_total)"
