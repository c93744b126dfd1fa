# Shared helpers for the LASMA bench scripts (sourced)

# Locate the project, the run folder, the header and the netlist
lasma_setup() {
  ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
  if [ -n "${SIGNOFF_HEADER:-}" ]; then
    HEADER=$SIGNOFF_HEADER
    NETLIST=$SIGNOFF_NETLIST
    WORK=$SIGNOFF_DIR
  else
    HEADER=${LASMA_HEADER:?set SIGNOFF_HEADER or LASMA_HEADER}
    NETLIST=${LASMA_NETLIST:?set SIGNOFF_NETLIST or LASMA_NETLIST}
    WORK=${LASMA_WORK:-$(mktemp -d)}
  fi
  MEAS=$ROOT/build/bin/lasma_meas
  for needed in "$HEADER" "$NETLIST" "$MEAS"; do
    [ -e "$needed" ] || lasma_fail "missing $needed (run make tools first)"
  done
  command -v ngspice >/dev/null 2>&1 || lasma_fail "ngspice is not on PATH"
  mkdir -p "$WORK"

  # Write ngspice's start-up file by renaming a whole copy into place
  # Scripts of one bench share a run folder and some run side by side, so an ngspice that starts while another
  # script rewrites the file in place could read it empty and load no device models.
  local init
  init=$(mktemp "$WORK/.spiceinit.XXXXXX") || lasma_fail "cannot write in $WORK"
  cat >"$init" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
INIT
  mv -f "$init" "$WORK/.spiceinit"
  CPU_TOTAL=0
}

lasma_fail() {
  echo "error: $*" >&2
  exit 1
}

lasma_log() {
  echo "[$(basename "$0" .sh)] $*" >&2
}

# Log the lines of result files with the script's prefix, so that none is read as one of the bench's figures
lasma_show() {
  sed "s/^/[$(basename "$0" .sh)] /" "$@" >&2
}

# Run ngspice on one deck in the run folder, log beside the deck, and count its CPU seconds
lasma_ngspice() {
  local deck=$1 cpu
  cpu=$( { TIMEFORMAT='%U %S'; time (cd "$WORK" && ngspice -b "$deck" >"${deck%.sp}.log" 2>&1); } 2>&1 | tail -n 1)
  CPU_TOTAL=$(awk -v a="$CPU_TOTAL" -v c="$cpu" 'BEGIN { split(c, t, " "); printf "%.1f", a + t[1] + t[2] }')
  echo "$cpu $(basename "$deck")" >>"$WORK/cpu_log.txt"
}

# Run one ngspice deck in the run folder and check that it reached its end
# usage: lasma_spice DECK WAVE STOP_TIME
lasma_spice() {
  lasma_log "ngspice $(basename "$1") to ${3}s"
  lasma_ngspice "$1"
  lasma_check_run "$@"
}

# Check that a run of lasma_ngspice reached its end
# usage: lasma_check_run DECK WAVE STOP_TIME
lasma_check_run() {
  local deck=$1 wave=$2 stop=$3 log
  log=${deck%.sp}.log
  if grep -viE '^error: time reversal \(.*\) in Icarus Shim VPI' "$log" \
    | grep -qiE '^(error|.*fatal)|doAnalyses: TRAN|simulation\(s\) aborted|timestep too small'; then
    grep -iE 'error|abort|timestep' "$log" | head -n 5 >&2
    lasma_fail "ngspice failed on $(basename "$deck"); log in $log"
  fi
  [ -s "$wave" ] || lasma_fail "ngspice wrote no waveform $wave; log in $log"
  awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "$wave" \
    || lasma_fail "ngspice stopped before ${stop}s on $(basename "$deck"); log in $log"
}

# Check the co-simulation's time reversals in an ngspice log
# The Icarus shim prints "Error: time reversal (A->B)" when ngspice goes back after a rejected step that the logic
# had already passed, so the logic takes that step's inputs up to A - B late. Up to 1 ps is accepted, far below any
# delay that the logic's timing depends on, and a larger one fails the run.
lasma_reversals() {
  local log=$1 worst
  worst=$(awk '/^Error: time reversal \(.*\) in Icarus Shim VPI/ {
      split($0, part, /[()]/); split(part[2], t, "->"); d = (t[1] - t[2]) * 1e12; n++; if (d > worst) worst = d }
    END { printf "%d %.3f\n", n, worst }' "$log")
  set -- $worst
  [ "$1" -eq 0 ] || lasma_log "$1 co-simulation time reversals in $(basename "$log"), the largest $2 ps"
  awk -v w="$2" 'BEGIN { exit !(w <= 1) }' || lasma_fail "a co-simulation time reversal of $2 ps in $log"
}

# Read a key from a 'key = value' file
lasma_get() {
  local file=$1 key=$2 value
  value=$(awk -v k="$key" '$1 == k && $2 == "=" { v = $3 } END { if (v != "") print v }' "$file")
  [ -n "$value" ] || lasma_fail "no $key in $file"
  echo "$value"
}

# Read a parameter of the corner from the header's .param lines
lasma_param() {
  local value
  value=$(awk -v k="$1" '
    tolower($1) == ".param" { for (i = 2; i <= NF; i++) { split($i, kv, "="); if (kv[1] == k && kv[2] != "") v = kv[2] } }
    END { if (v != "") print v }' "$HEADER")
  [ -n "$value" ] || lasma_fail "no parameter $1 in $HEADER"
  echo "$value"
}

# Sum the CPU seconds of every ngspice run in the run folder, sub-benches in its subfolders too
lasma_cpu_total() {
  find "$WORK" -name cpu_log.txt -exec cat {} + 2>/dev/null | awk '{ total += $1 + $2 } END { printf "%.1f\n", total }'
}

# The machine's cores: nproc answers OMP_NUM_THREADS, which signoff sets to 1, so ask it without
lasma_cores() {
  env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc 2>/dev/null || echo 1
}

# Runs to start side by side: at most MOST, within the bench's thread budget and the cores it may use
# signoff starts as many bench runs at once as there are cores and gives each one thread (OMP_NUM_THREADS=1), so under
# signoff a bench runs its parts one after another. More runs than cores cost CPU as well as time: the dco bench at
# tt took 637 CPU s in the CI run of 59ad4b3 against 405 s alone. LASMA_JOBS sets the budget of a bench run alone.
# usage: lasma_jobs MOST
lasma_jobs() {
  local cores budget
  cores=$(lasma_cores)
  budget=${LASMA_JOBS:-${OMP_NUM_THREADS:-$cores}}
  [[ $budget =~ ^[1-9][0-9]*$ ]] || lasma_fail "the thread budget '$budget' (LASMA_JOBS or OMP_NUM_THREADS) is no whole number"
  [ "$budget" -le "$cores" ] || budget=$cores
  echo $((budget < $1 ? budget : $1))
}

# Run a pool of background runs, at most LIMIT at once
# usage: lasma_pool_start LIMIT WHAT COMMAND... for each run, then lasma_pool_wait WHAT
# The pool waits with wait -n, so a script that pools its runs keeps no other background job. A run that fails ends
# the bench with "WHAT failed"; the caller's exit trap (trap lasma_kill_jobs EXIT) ends the runs still going.
LASMA_POOL=0
lasma_pool_start() {
  local limit=$1 what=$2
  shift 2
  while [ "$LASMA_POOL" -ge "$limit" ]; do
    wait -n || lasma_fail "$what failed; logs in $WORK"
    LASMA_POOL=$((LASMA_POOL - 1))
  done
  "$@" &
  LASMA_POOL=$((LASMA_POOL + 1))
}
lasma_pool_wait() {
  while [ "$LASMA_POOL" -gt 0 ]; do
    wait -n || lasma_fail "$1 failed; logs in $WORK"
    LASMA_POOL=$((LASMA_POOL - 1))
  done
}

# Print the bench's CPU over its whole process tree and its wall time, as its last figures
# The CPU is that of this shell and of every process that it and its children waited for. Call it in the bench's own
# shell, never in a subshell or a command substitution, which would count itself alone.
lasma_cpu_figures() {
  local total
  times >"$WORK/.times" || lasma_fail "cannot write in $WORK"
  total=$(lasma_times_total "$WORK/.times") || lasma_fail "cannot read the shell's times in $WORK/.times"
  echo "cpu_tree_s = $total"
  echo "wall_s = $SECONDS"
}

# Add up the two lines of bash's times, the shell's and its children's user and system time, in seconds
# usage: lasma_times_total FILE
lasma_times_total() {
  awk '
    function seconds(text, part) { split(text, part, "m"); sub(/s$/, "", part[2]); return part[1] * 60 + part[2] }
    NF == 2 && $1 ~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/ && $2 ~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/ {
      total += seconds($1) + seconds($2); n++; next
    }
    { bad = 1 }
    END { if (bad || n != 2) exit 1; printf "%.1f\n", total }' "$1"
}

# Size the filter gains from the measured plant
# usage: lasma_gains CODES_FILE TAP_PS PERIOD_PS, prints "kp ki kp_small ki_small"
lasma_gains() {
  local hz_per_fine freq_hz gains
  hz_per_fine=$(lasma_get "$1" hz_per_fine) || return 1
  freq_hz=$(lasma_get "$1" freq_hz) || return 1
  gains=$("$MEAS" gains --hz-per-fine "$hz_per_fine" --freq-hz "$freq_hz" --tap-ps "$2" --period-ps "$3") || return 1
  awk '$2 == "=" { value[$1] = $3 }
    END {
      if (!("kp" in value && "ki" in value && "kp_small" in value && "ki_small" in value)) exit 1
      printf "%.6f %.6f %.6f %.6f\n", value["kp"], value["ki"], value["kp_small"], value["ki_small"]
    }' <<<"$gains"
}

# Fine codes that the lock point of a preset run must lie within
# TRACK carries into the middle bank when its integrator leaves fine 16 to 47, and a preset run skips NORM, so a
# carry there would use the reset ratio. Two codes each side leave room for the step's first updates.
LASMA_LOCK_WINDOW=18:45

# Take the codes for a frequency from the DCO law, centre its lock point on the fine bank and check them on
# transistors at a run's time step
# usage: lasma_law_codes LAW_FILE TARGET_HZ OUT_FILE STEP_S
# OUT_FILE gets the codes that run with their measured frequency and fine gain (freq_hz, hz_per_fine), the law's
# frequency and gains at those codes (law_hz, law_hz_per_fine, hz_per_coarse, hz_per_middle) and the measured lock
# point (lock_fine). The law is fitted at a coarser step, which reads the ring fast by a few tenths of a percent.
# When the check puts the lock point outside LASMA_LOCK_WINDOW, the middle code steps one towards it, the fine code
# moves to where the law's middle gain puts the lock point, and the new codes are checked again, up to three times.
lasma_law_codes() {
  local law=$1 target=$2 out=$3 step=$4 attempt coarse middle fine low high codes check decision lock
  codes=$WORK/law_codes_1.txt
  bash "$ROOT/benches/lib/dco_law.sh" codes "$law" "$target" >"$codes"
  coarse=$(lasma_get "$codes" coarse)
  middle=$(lasma_get "$codes" middle)
  fine=$(lasma_get "$codes" fine)
  for attempt in 1 2 3 4; do
    if [ "$attempt" -gt 1 ]; then
      codes=$WORK/law_codes_$attempt.txt
      "$MEAS" dcolaw --fit "$law" --codes "$coarse,$middle,$fine" >"$codes" \
        || lasma_fail "no law values at codes $coarse $middle $fine from $law"
    fi
    low=$((fine < 8 ? 0 : fine - 8))
    high=$((fine > 55 ? 63 : fine + 8))

    # Measure the codes and the fine gain about them
    lasma_log "checking codes $coarse $middle $fine for $target Hz at a ${step}s step"
    check=$WORK/law_check_$attempt.txt
    DCO_CODES_STEP=$step DCO_CODES_PERIODS=2 \
      DCO_CODES_FIT="$(awk '$1 == "dco_k_ps_per_ff" { k = $2 } $1 == "dco_d_ff" { d = $2 } END { print k, d }' "$law")" \
      bash "$ROOT/benches/dco_codes.sh" "$check" "$coarse" "$middle" "$low" \
      "$coarse" "$middle" "$fine" "$coarse" "$middle" "$high"

    # Place the lock point
    decision=$WORK/law_lock_$attempt.txt
    "$MEAS" lockpoint --check "$check" --target "$target" --window "$LASMA_LOCK_WINDOW" \
      --hz-per-middle "$(lasma_get "$codes" hz_per_middle)" >"$decision" \
      || lasma_fail "no lock point from the law check in $check"
    lock=$(lasma_get "$decision" lock_fine)
    lasma_log "codes $coarse $middle $fine: law $(lasma_get "$codes" freq_hz) Hz, measured $(lasma_get "$decision" freq_hz) Hz," \
      "fine gain $(lasma_get "$decision" hz_per_fine) Hz a code, lock point at fine $lock"
    [[ $(lasma_get "$decision" hz_per_fine) == -* ]] \
      || lasma_fail "the fine gain at codes $coarse $middle $fine is not negative; check in $check"

    # Keep the codes when the lock point lies in the window
    if [ "$(lasma_get "$decision" in_window)" = 1 ]; then
      cat >"$out" <<RESULT
coarse = $coarse
middle = $middle
fine = $fine
freq_hz = $(lasma_get "$decision" freq_hz)
hz_per_fine = $(lasma_get "$decision" hz_per_fine)
lock_fine = $lock
law_hz = $(lasma_get "$codes" freq_hz)
law_hz_per_fine = $(lasma_get "$codes" hz_per_fine)
hz_per_coarse = $(lasma_get "$codes" hz_per_coarse)
hz_per_middle = $(lasma_get "$codes" hz_per_middle)
law_steps = $((attempt - 1))
RESULT
      return 0
    fi

    # Step the middle code towards the window
    [ "$attempt" -lt 4 ] || break
    middle=$((middle + $(lasma_get "$decision" middle_step)))
    fine=$(lasma_get "$decision" next_fine)
    [ "$middle" -ge 0 ] && [ "$middle" -le 63 ] \
      || lasma_fail "the lock point at fine $lock needs middle code $middle, outside the bank"
    lasma_log "lock point at fine $lock is outside fine ${LASMA_LOCK_WINDOW/:/ to }; middle code $middle, fine $fine next"
  done
  lasma_fail "the lock point stayed outside fine ${LASMA_LOCK_WINDOW/:/ to } after three middle steps; checks in $WORK/law_check_*.txt"
}

# End a background run and everything it started, down to its ngspice
# usage: lasma_kill_tree PID
lasma_kill_tree() {
  local child
  for child in $(pgrep -P "$1" || true); do lasma_kill_tree "$child"; done
  kill "$1" 2>/dev/null || true
}

# End every background job of this shell and all that each started, as an exit trap: trap lasma_kill_jobs EXIT
lasma_kill_jobs() {
  local pid
  for pid in $(jobs -p); do lasma_kill_tree "$pid"; done
}
