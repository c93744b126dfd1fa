#!/usr/bin/env bash
# LASMA block bench: reference receiver, divider and retiming flop
# Outside signoff, set LASMA_HEADER, LASMA_NETLIST and LASMA_CORNER (tt, ss or ff); LASMA_WORK is optional, else a temporary folder.
# With no argument it runs every part and prints refrx.delay_ps and the like. Given parts (refrx, div, retime), it runs
# those alone and prints each figure without its part's name, as a signoff bench named after the part needs.
set -u
set -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# shellcheck source=benches/lib/common.sh
source "$root/benches/lib/common.sh"
lasma_setup

# Corner and supply
corner=${SIGNOFF_CORNER:-${LASMA_CORNER:-}}
case "$corner" in
  tt | ss | ff) ;;
  *) lasma_fail "unknown corner '$corner': set SIGNOFF_CORNER or LASMA_CORNER to tt, ss or ff" ;;
esac
vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if (tolower($i) ~ /^vdd=/) { v = $i; sub(/^[^=]*=/, "", v) } } END { print v }' "$HEADER")
[[ "$vdd" =~ ^[0-9]*\.?[0-9]+$ ]] || lasma_fail "no numeric .param vdd in $HEADER"
vth=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
lasma_log "corner $corner, vdd $vdd V"

# Copy the logic's input buffer from the kit when no block brings it
# signoff's netlist holds only the kit cells that the blocks use, so rename this one's devices as signoff does.
buffer=BUFx2_ASAP7_75t_R
kit_cells=
if ! grep -qi "^\.subckt $buffer " "$NETLIST"; then
  kit_netlist=${PDK_ROOT:-/opt/pdk}/asap7/netlist/asap7sc7p5t_28_R.sp
  [ -r "$kit_netlist" ] || lasma_fail "missing $kit_netlist"
  kit_cells=$WORK/blocks_kit.sp
  awk -v cell="$buffer" '
    tolower($1) == ".subckt" { name = $2; sub(/^PM_/, "", name); sub(/%.*/, "", name); keep = (name == cell) }
    keep && /^M/ { $0 = "N" $0; gsub(/ W=[^ ]+/, "") }
    keep { print }
    tolower($1) == ".ends" { keep = 0 }' "$kit_netlist" >"$kit_cells"
  grep -q "^\.subckt $buffer " "$kit_cells" || lasma_fail "no $buffer in $kit_netlist"
fi

# Write a deck from the header, the cells, a bench body and its own lines
# The kit cells hold parasitic resistors of a few micro-ohms, on which Newton fails the default 1 pA current test
# and crawls, so every deck raises abstol to 100 pA. Delays moved by less than 1 fs when this was tried at tt.
# usage: write_deck NAME TITLE BODY LINE...
write_deck() {
  local name=$1 title=$2 body=$3
  shift 3
  {
    echo "* $title"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    [ -z "$kit_cells" ] || echo ".include $kit_cells"
    echo ".option abstol=1e-10"
    printf '%s\n' "$@"
    echo ".include $root/benches/blocks_buffer.sp"
    echo ".include $root/benches/$body"
    echo ".end"
  } >"$WORK/$name.sp"
}

# Print one figure of a lasma_meas command, or fail quietly
# usage: meas KEY SUBCOMMAND OPTION...
meas() {
  local key=$1 out
  shift
  out=$("$MEAS" "$@" 2>/dev/null) || return 1
  echo "$out" | awk -v k="$key" '$1 == k && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }'
}

# Evaluate an arithmetic expression on numbers
calc() {
  awk "BEGIN { printf \"%.9g\n\", $1 }"
}

# Modulus pin sources for a schedule of 'N cycles' pairs
# Prints the three PWL lines, then 'segment N START' for each segment and 'stop T'.
# The run stops a quarter period after the last segment and the sources 1 ns later, so no source breakpoint
# falls on the stop, where it would give two rows with the same printed time.
modulus_schedule() {
  local fclk=$1
  shift
  awk -v f="$fclk" -v v="$vdd" -v spec="$*" 'BEGIN {
    n = split(spec, w, " ")
    t = 0
    for (i = 1; i <= n; i += 2) {
      k = w[i] - 8
      bit[0] = k % 2; bit[1] = int(k / 2) % 2; bit[2] = int(k / 4) % 2
      for (b = 0; b < 3; b++) {
        if (i == 1) pwl[b] = sprintf("0 %g", bit[b] * v)
        else if (bit[b] != last[b]) pwl[b] = pwl[b] sprintf(" %.6e %g %.6e %g", t - 10e-12, last[b] * v, t + 10e-12, bit[b] * v)
        last[b] = bit[b]
      }
      segment[i] = sprintf("segment %d %.9e", w[i], t)
      t += w[i + 1] / f
    }
    for (b = 0; b < 3; b++) printf "Vs%d s%d_src 0 PWL(%s %.6e %g)\n", b, b, pwl[b], t + 1e-9, last[b] * v
    for (i = 1; i <= n; i += 2) print segment[i]
    printf "stop %.9e\n", t + 0.25 / f
  }'
}

# Run the divider and retiming flop deck through a schedule
# usage: divider_deck NAME FCLK STEP N CYCLES [N CYCLES...]; leaves NAME.wave and NAME.segments
divider_deck() {
  local name=$1 fclk=$2 step=$3 schedule stop
  shift 3
  schedule=$(modulus_schedule "$fclk" "$@")
  stop=$(echo "$schedule" | awk '$1 == "stop" { print $2 }')
  echo "$schedule" | awk '$1 == "segment" { print $2, $3 }' >"$WORK/$name.segments"
  write_deck "$name" "LASMA block bench, divider and retiming flop at $fclk Hz" blocks_div.sp \
    ".param fclk=$fclk" "$(echo "$schedule" | grep '^Vs')" \
    ".control" "set wr_singlescale" "set wr_vecnames" "tran $step $stop uic" \
    "wrdata $name.wave v(clk_div) v(clk_retime) v(out) v(fb_clk)" ".endc"
  lasma_spice "$WORK/$name.sp" "$WORK/$name.wave" "$stop"
  meas freq_hz freq --wave "$WORK/$name.wave" --signal "v(clk_div)" --vth "$vth" >/dev/null \
    || lasma_fail "lasma_meas can't read $WORK/$name.wave"
}

# Check that a one-period pulse repeats every N periods within a window
# usage: pulse_check WAVE SIGNAL high|low N FCLK FROM TO; prints 1 or 0
pulse_check() {
  meas pulse_ok pulse --wave "$1" --signal "$2" --vth "$vth" --level "$3" --n "$4" --fclk "$5" --from "$6" --to "$7"
}

# Count through N = 10 to 14 at one clock
# The step is 50 a cycle but at most 3 ps, since trap stalled at 6.7 ps at ff.
# Two output periods are checked in each segment. The first segment starts from power-up, so its window opens later.
# usage: count_run NAME FCLK; writes 1 or 0 to NAME.ok
count_run() {
  local name=$1 fclk=$2 n start from to pulse ok=1
  lasma_log "divider counts N = 10 to 14 at $fclk Hz"
  divider_deck "$name" "$fclk" "$(calc "0.02 / $fclk < 3e-12 ? 0.02 / $fclk : 3e-12")" 10 70 11 55 12 60 13 65 14 70
  while read -r n start; do
    from=$(calc "$start + ($n == 10 ? 4 : 2) * $n / $fclk")
    to=$(calc "$from + 2 * $n / $fclk")
    pulse=$(pulse_check "$WORK/$name.wave" "v(out)" low "$n" "$fclk" "$from" "$to") \
      || lasma_fail "cannot judge the divider's output at N = $n in $WORK/$name.wave"
    if [ "$pulse" != 1 ]; then
      ok=0
      lasma_log "the divider miscounts N = $n at $fclk Hz"
    fi
  done <"$WORK/$name.segments"
  echo "$ok" >"$WORK/$name.ok"
}

# Reference receiver: delay from ref_in's 50 % point to ref_clk's, and duty cycle
refrx_part() {
  local delay_s duty
  lasma_log "receiver deck, 250 MHz"
  write_deck refrx "LASMA block bench, reference receiver" blocks_refrx.sp \
    ".control" "set wr_singlescale" "set wr_vecnames" "tran 1p 17n" "wrdata refrx.wave v(ref_in) v(ref_clk)" ".endc"
  lasma_spice "$WORK/refrx.sp" "$WORK/refrx.wave" 17e-9
  delay_s=$(awk '$1 == "refrx_delay" && $2 == "=" && $3 ~ /^-?[0-9.]+e[-+][0-9]+$/ { v = $3 } END { print v }' "$WORK/refrx.log")
  [ -n "$delay_s" ] || lasma_fail "the refrx_delay measure failed; log in $WORK/refrx.log"
  duty=$(meas duty_pct duty --wave "$WORK/refrx.wave" --signal "v(ref_clk)" --vth "$vth" --from 4.5e-9 --to 17e-9) \
    || lasma_fail "no duty cycle of ref_clk in $WORK/refrx.wave"
  figure refrx delay_ps "$(calc "$delay_s * 1e12")"
  figure refrx duty_pct "$duty"
}

# Find the fastest DCO frequency that the coarse search visits at this corner, over N = 10 to 14
# The DCO law is fitted to this corner's ring (the model bench's law part), and the model runs the logic's search on
# it; the search needs no other block. The law's largest residual is added, so the clock is never below the fastest
# visited code's.
fastest_visited() {
  local model=$ROOT/build/bin/lasma_model fitted=$WORK/law n hz fastest=0 residual
  [ -x "$model" ] || lasma_fail "missing $model (run make model-tools first)"
  lasma_log "DCO law for the search's fastest clock"
  mkdir -p "$fitted"
  SIGNOFF_DIR=$fitted LASMA_WORK=$fitted bash "$root/benches/lib/dco_law.sh" fit "$fitted/law.txt" >"$fitted/out.txt" \
    || lasma_fail "the DCO law fit failed; its run folder is $fitted"
  for n in 10 11 12 13 14; do
    "$model" search --law "$fitted/law.txt" --n "$n" >"$WORK/search_$n.txt" 2>"$WORK/search_$n.log" \
      || lasma_fail "lasma_model search failed at N = $n; log in $WORK/search_$n.log"
    hz=$(lasma_get "$WORK/search_$n.txt" fastest_visited_hz) || exit 1
    lasma_log "the search visits up to $hz Hz at N = $n"
    fastest=$(calc "($hz > $fastest ? $hz : $fastest)")
  done
  residual=$(awk '$1 == "dco_residual_pct" { print $2 }' "$fitted/law.txt")
  [ -n "$residual" ] || lasma_fail "no dco_residual_pct in $fitted/law.txt"
  calc "$fastest * (1 + $residual / 100)"
}

# Divider: count at the fastest clock the search visits and at 3.0 GHz, and its delay at 3.0 GHz, N = 12
# The delay is the later of out's two edges after the clock edge that moves it.
# The count at 3.0 GHz needs no law, so where the thread budget allows it runs beside the law and the count at the
# fastest clock.
div_part() {
  local count_ok start args fall_s rise_s fast_hz slow_pid=
  rm -f "$WORK/count_fast.ok" "$WORK/count_3g0.ok"
  if [ "$(lasma_jobs 2)" -gt 1 ]; then
    count_run count_3g0 3.0e9 &
    slow_pid=$!
    trap 'lasma_kill_tree "$slow_pid"' EXIT
  else
    count_run count_3g0 3.0e9 || lasma_fail "the divider's count at 3.0 GHz failed; logs in $WORK"
  fi
  fast_hz=$(fastest_visited) || lasma_fail "no fastest search frequency"
  lasma_log "fastest divider clock $fast_hz Hz"
  figure div fast_ghz "$(calc "$fast_hz / 1e9")"
  count_run count_fast "$fast_hz"
  [ -z "$slow_pid" ] || wait "$slow_pid" || lasma_fail "the divider's count at 3.0 GHz failed; logs in $WORK"
  trap - EXIT
  count_ok=$(cat "$WORK/count_fast.ok" "$WORK/count_3g0.ok" | awk '$1 == 1 { n++ } END { print (n == 2 && NR == 2) ? 1 : 0 }')
  start=$(awk '$1 == 12 { print $2 }' "$WORK/count_3g0.segments")
  args=(--wave "$WORK/count_3g0.wave" --vth "$vth" --from-signal "v(clk_div)" --to-signal "v(out)"
    --from "$(calc "$start + 24 / 3.0e9")" --to "$(calc "$start + 48 / 3.0e9")")
  fall_s=$(meas delay_min_s delay "${args[@]}" --to-fall) || lasma_fail "no falling divider output at 3.0 GHz"
  rise_s=$(meas delay_min_s delay "${args[@]}") || lasma_fail "no rising divider output at 3.0 GHz"
  figure div count_ok "$count_ok"
  figure div delay_ps "$(calc "($fall_s > $rise_s ? $fall_s : $rise_s) * 1e12")"
}

# Retiming flop: clock to q, its own setup and hold, and the margins left by the divider at 3.5 GHz, N = 12
retime_part() {
  local fclk=3.5e9 window args pulse count_ok=1 clk_q_s setup_fall_s setup_rise_s hold_rise_s hold_fall_s
  lasma_log "divider and retiming flop at $fclk Hz"
  divider_deck retime_3g5 "$fclk" 2p 12 50
  window=(--from "$(calc "24 / $fclk")" --to "$(calc "36 / $fclk")")
  args=(--wave "$WORK/retime_3g5.wave" --vth "$vth" "${window[@]}")
  pulse=$(pulse_check "$WORK/retime_3g5.wave" "v(fb_clk)" high 12 "$fclk" "${window[1]}" "${window[3]}") \
    || lasma_fail "cannot judge fb_clk's pulses in $WORK/retime_3g5.wave"
  if [ "$pulse" != 1 ]; then
    count_ok=0
    lasma_log "fb_clk is not high for one period in 12 at $fclk Hz"
  fi
  clk_q_s=$(meas delay_min_s delay "${args[@]}" --from-signal "v(clk_retime)" --to-signal "v(fb_clk)") \
    || lasma_fail "no rising fb_clk at $fclk Hz"

  # Measure the divider output against the sampling edges
  # Each slack is the least over the window: setup from a d edge to the next p45 edge, hold from a p45 edge to the next d edge.
  setup_fall_s=$(meas delay_min_s delay "${args[@]}" --from-signal "v(out)" --from-fall --to-signal "v(clk_retime)") \
    || lasma_fail "no p45 edge after a falling divider output"
  setup_rise_s=$(meas delay_min_s delay "${args[@]}" --from-signal "v(out)" --to-signal "v(clk_retime)") \
    || lasma_fail "no p45 edge after a rising divider output"
  hold_rise_s=$(meas delay_min_s delay "${args[@]}" --from-signal "v(clk_retime)" --to-signal "v(out)") \
    || lasma_fail "no rising divider output after a p45 edge"
  hold_fall_s=$(meas delay_min_s delay "${args[@]}" --from-signal "v(clk_retime)" --to-signal "v(out)" --to-fall) \
    || lasma_fail "no falling divider output after a p45 edge"

  # Sweep the flop's data edges against its clock
  # Sweeps: d falls before edge 2 (q rises), d rises before edge 3 (q falls), d rises after edge 2, d falls after edge 3.
  local period_ps loose sweeps sweep offset flop_stop control last edge2 edge3 quarter wave edge near before measured clk_q
  period_ps=$(calc "1e12 / $fclk")
  loose=$(calc "0.4 * $period_ps")p
  sweeps=(setup_fall setup_rise hold_rise hold_fall)
  declare -A points=(
    [setup_fall]="60 30 22 18 15 13 11 9 7 5 3"
    [setup_rise]="60 30 22 18 15 13 11 9 7 5 3"
    [hold_rise]="40 25 18 14 11 9 7 5 3 1"
    [hold_fall]="40 25 18 14 11 9 7 5 3 1"
  )
  flop_stop=$(calc "3.7 / $fclk")
  control=(".control" "set wr_singlescale" "set wr_vecnames")
  for sweep in "${sweeps[@]}"; do
    for offset in ${points[$sweep]}; do
      case $sweep in
        setup_fall) set -- "${offset}p" "$loose" "$loose" ;;
        setup_rise) set -- "$loose" "$(calc "$period_ps - $offset")p" "$loose" ;;
        hold_rise) set -- "$loose" "${offset}p" "$loose" ;;
        hold_fall) set -- "$loose" "$loose" "${offset}p" ;;
      esac
      control+=("alterparam lead=$1" "alterparam lag=$2" "alterparam again=$3" "reset" "tran 2p $flop_stop uic"
        "wrdata flop_${sweep}_$offset.wave v(clk) v(d) v(fb_clk)" "destroy all")
    done
  done
  control+=(".endc")
  lasma_log "retiming flop setup and hold sweeps"
  write_deck flop "LASMA block bench, retiming flop setup and hold" blocks_flop.sp \
    ".param fclk=$fclk lead=$loose lag=$loose again=$loose" "${control[@]}"
  last=(${points[hold_fall]})
  lasma_spice "$WORK/flop.sp" "$WORK/flop_hold_fall_${last[-1]}.wave" "$flop_stop"

  # Tabulate each sweep point's offset and clock to q
  edge2=$(calc "2 / $fclk")
  edge3=$(calc "3 / $fclk")
  quarter=$(calc "0.25 / $fclk")
  for sweep in "${sweeps[@]}"; do
    : >"$WORK/$sweep.table"
    for offset in ${points[$sweep]}; do
      wave=$WORK/flop_${sweep}_$offset.wave
      awk -v stop="$flop_stop" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "$wave" \
        || lasma_fail "the flop run $sweep $offset did not reach its end"
      case $sweep in
        setup_fall | hold_rise) edge=$edge2 ;;
        *) edge=$edge3 ;;
      esac
      near=(--wave "$wave" --vth "$vth" --from "$(calc "$edge - $quarter")" --to "$(calc "$edge + $quarter")")
      before=(--wave "$wave" --vth "$vth" --from "$(calc "$edge - 2 * $quarter")" --to "$(calc "$edge + $quarter")")
      case $sweep in
        setup_fall) measured=$(meas delay_s delay "${before[@]}" --from-signal "v(d)" --from-fall --to-signal "v(clk)") ;;
        setup_rise) measured=$(meas delay_s delay "${before[@]}" --from-signal "v(d)" --to-signal "v(clk)") ;;
        hold_rise) measured=$(meas delay_s delay "${near[@]}" --from-signal "v(clk)" --to-signal "v(d)") ;;
        hold_fall) measured=$(meas delay_s delay "${near[@]}" --from-signal "v(clk)" --to-signal "v(d)" --to-fall) ;;
      esac
      [ -n "$measured" ] || lasma_fail "no d edge in the flop run $sweep $offset"
      case $sweep in
        setup_fall | hold_rise) clk_q=$(meas delay_s delay "${near[@]}" --from-signal "v(clk)" --to-signal "v(fb_clk)") ;;
        *) clk_q=$(meas delay_s delay "${near[@]}" --from-signal "v(clk)" --to-signal "v(fb_clk)" --to-fall) ;;
      esac
      echo "$measured ${clk_q:-none}" >>"$WORK/$sweep.table"
    done
  done

  # Find each requirement, the least offset at which clock to q stays within 1 ps of its loosest value
  # A missed edge, or one later than half a period after the clock, ends the passing points.
  "$MEAS" requirement --tables "$WORK/setup_fall.table,$WORK/setup_rise.table" --late "$(calc "2 * $quarter")" \
    --slacks "$setup_fall_s,$setup_rise_s" >"$WORK/setup.txt" || lasma_fail "no setup requirement from the flop sweeps"
  "$MEAS" requirement --tables "$WORK/hold_rise.table,$WORK/hold_fall.table" --late "$(calc "2 * $quarter")" \
    --slacks "$hold_rise_s,$hold_fall_s" >"$WORK/hold.txt" || lasma_fail "no hold requirement from the flop sweeps"

  figure retime count_ok "$count_ok"
  figure retime clk_q_ps "$(calc "$clk_q_s * 1e12")"
  figure retime setup_ps "$(calc "$(lasma_get "$WORK/setup.txt" need_s) * 1e12")"
  figure retime hold_ps "$(calc "$(lasma_get "$WORK/hold.txt" need_s) * 1e12")"
  figure retime setup_margin_ps "$(calc "$(lasma_get "$WORK/setup.txt" margin_s) * 1e12")"
  figure retime hold_margin_ps "$(calc "$(lasma_get "$WORK/hold.txt" margin_s) * 1e12")"
}

# Print a figure, with its part's name when every part runs
figure() {
  if [ "$named" = 1 ]; then
    printf '%s.%s = %.4g\n' "$1" "$2" "$3"
  else
    printf '%s = %.4g\n' "$2" "$3"
  fi
}

# Run the parts asked for
parts=("$@")
named=0
if [ ${#parts[@]} = 0 ]; then
  parts=(refrx div retime)
  named=1
fi
for part in "${parts[@]}"; do
  case "$part" in
    refrx | div | retime) ;;
    *) lasma_fail "unknown part '$part': use refrx, div or retime" ;;
  esac
done
for part in "${parts[@]}"; do
  "${part}_part"
done
figure blocks cpu_s "$(lasma_cpu_total)"
lasma_cpu_figures
