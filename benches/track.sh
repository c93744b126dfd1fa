#!/usr/bin/env bash
# LASMA closed loop on transistors until lock, dither on
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder).
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup
source "$(dirname "$0")/lib/loop.sh"

# TRACK restarts through RESET when it has not locked within 512 cycles, so a run ends there at the latest. A run
# that locks goes on for hold_cycles more, and the spur is taken over the last spur_cycles of those.
track_limit=512
hold_cycles=32
spur_cycles=24
fine_offset=-6

loop_fit
loop_codes
loop_probe
stop=$(awk -v d="$ref_delay" -v c="$track_limit" -v p="$period_ps" 'BEGIN { printf "%.6e\n", d + (c + 2) * p * 1e-12 }')
hold_s=$(awk -v c="$hold_cycles" -v p="$period_ps" 'BEGIN { printf "%.6e\n", (c + 0.6) * p * 1e-12 }')
armed=$(awk -v d="$ref_delay" -v p="$period_ps" 'BEGIN { printf "%.6e\n", d + 16 * p * 1e-12 }')

# Run the loop from one start until lock and its hold, or TRACK's limit
# usage: track_run NAME FINE_OFFSET
# The run stops hold_cycles after lock rises. The stop is armed 16 cycles into the run, since the lock pin's buffer
# passes vdd/2 in the first picosecond of the start from zero (uic), and lock needs 32 cycles. Only the nodes
# that the figures need are kept, since a whole run holds up to a million time points.
track_run() {
  local name=$1 offset=$2 folder
  folder=$WORK/$name
  mkdir -p "$folder"
  cp "$WORK/.spiceinit" "$folder/.spiceinit"
  write_preset "$folder" "$offset"
  loop_deck "$folder/$name.sp" "$ref_delay" "$stop" ".save v(ref_clk) v(fb_clk) v(clk0) v(lock)" "stop when time > $armed when v(lock) > $vth
tran 1p $stop 0 $tmax uic
let rise = time[length(time) - 1]
if rise < $stop * 0.999
  delete all
  let held = rise + $hold_s
  stop when time > \$&held
  resume
end
wrdata ${name}_wave.txt v(ref_clk) v(fb_clk) v(clk0) v(lock)"
  WORK=$folder
  lasma_log "run $name: fine $((fine + offset)), first error $step_error, until lock and $hold_cycles cycles or ${stop}s"
  lasma_ngspice "$folder/$name.sp"

  # check the log and the wave, and leave the run's end to the judging below, since a run that locks stops early
  lasma_check_run "$folder/$name.sp" "$folder/${name}_wave.txt" 0
  check_cosim "$folder/$name.log"
}

# Run both starts side by side
trap lasma_kill_jobs EXIT
jobs=$(lasma_jobs 2) || exit 1
lasma_pool_start "$jobs" "the run from the match" track_run match 0
lasma_pool_start "$jobs" "the run from $fine_offset fine codes" track_run offset "$fine_offset"
lasma_pool_wait "the track runs"
trap - EXIT

# Judge one run from the logic's log and the wave
# usage: track_figures NAME FINE_OFFSET
# A run holds lock when the flag rose and stayed high, with the logic in TRACK, through the hold_cycles after it.
track_figures() {
  local name=$1 folder=$WORK/$1 logged first end rise rises locked=0 spur=nan
  logged=$(grep -vc '^#' "$folder/lasma_logic_log.txt") || lasma_fail "no cycle in $folder/lasma_logic_log.txt"
  first=$(awk '!/^#/ { print $1; exit }' "$folder/lasma_logic_log.txt")
  end=$(awk 'NR > 1 { last = $1 } END { print last }' "$folder/${name}_wave.txt")
  [ -n "$first" ] && [ -n "$end" ] || lasma_fail "run $name left no log or wave in $folder"
  "$MEAS" locklog --log "$folder/lasma_logic_log.txt" --start-ps "$(awk -v f="$first" -v p="$period_ps" \
    'BEGIN { printf "%.3f\n", f - p }')" --period-ps "$period_ps" --cycles "$logged" \
    --window "$((logged < hold_cycles ? logged : hold_cycles))" >"$folder/lock_flag.txt" \
    || lasma_fail "cannot read the logic's log in $folder"
  lasma_show "$folder/lock_flag.txt"
  rise=$(lasma_get "$folder/lock_flag.txt" lock_rise_cycle)
  rises=$(lasma_get "$folder/lock_flag.txt" lock_rises)

  # take the spur over the held cycles, and fail a run that stopped early with no rise
  if [ "$rise" != -1 ] && [ "$(lasma_get "$folder/lock_flag.txt" lock_held)" = 1 ] \
    && [ "$((logged - rise))" -ge "$hold_cycles" ]; then
    locked=1
    "$MEAS" spur --wave "$folder/${name}_wave.txt" --signal 'v(clk0)' --vth "$vth" --fref "$fref" \
      --cycles "$spur_cycles" >"$folder/spur.txt" || lasma_fail "no spur from run $name"
    spur=$(lasma_get "$folder/spur.txt" spur_dbc)
  elif [ "$rises" = 0 ] && awk -v e="$end" -v s="$stop" 'BEGIN { exit !(e < s * 0.999) }'; then
    lasma_fail "run $name stopped at ${end}s before ${stop}s with no lock; log in $folder/$name.log"
  fi
  echo "${name}_locked = $locked"
  echo "${name}_lock_cycle = $rise"
  echo "${name}_lock_rises = $rises"
  echo "${name}_fine = $((fine + $2))"
  echo "${name}_track_cycles = $logged"
  echo "${name}_spur_dbc = $spur"
}

lasma_log "judging the runs"
echo "match_fine_code = $fine"
track_figures match 0
track_figures offset "$fine_offset"
echo "tap_ps = $tap_ps"
echo "step_ps = $step_ps"
echo "cpu_s = $(lasma_cpu_total)"
lasma_cpu_figures
