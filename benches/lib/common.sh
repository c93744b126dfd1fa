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
  cat >"$WORK/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
INIT
  CPU_TOTAL=0
}

lasma_fail() {
  echo "error: $*" >&2
  exit 1
}

lasma_log() {
  echo "[$(basename "$0" .sh)] $*" >&2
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
  local deck=$1 wave=$2 stop=$3 log
  log=${deck%.sp}.log
  lasma_log "ngspice $(basename "$deck") to ${stop}s"
  lasma_ngspice "$deck"
  if grep -qiE '^(error|.*fatal)|doAnalyses: TRAN|simulation\(s\) aborted|timestep too small' "$log"; then
    grep -iE 'error|abort|timestep' "$log" | head -n 5 >&2
    lasma_fail "ngspice failed on $(basename "$deck"); log in $log"
  fi
  [ -s "$wave" ] || lasma_fail "ngspice wrote no waveform $wave; log in $log"
  awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "$wave" \
    || lasma_fail "ngspice stopped before ${stop}s on $(basename "$deck"); log in $log"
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

# Sum the CPU seconds of every ngspice run in the run folder, sub-benches too
lasma_cpu_total() {
  awk '{ total += $1 + $2 } END { printf "%.1f\n", total }' "$WORK/cpu_log.txt" 2>/dev/null || echo 0
}

# Rescale the filter gains to the measured plant
# usage: lasma_gains CODES_FILE TAP_PS PERIOD_PS, prints "kp ki"
# The gains 1.8 and 0.028 are sized for 0.05 TDC codes a fine code a cycle. They are rescaled by the measured
# fine gain and tap, which is what NORM will do in the logic.
lasma_gains() {
  awk -v g="$(lasma_get "$1" hz_per_fine)" -v f="$(lasma_get "$1" freq_hz)" -v tap="$2" -v p="$3" '
    BEGIN { plant = (g < 0 ? -g : g) / f * p / tap; printf "%.6f %.6f\n", 1.8 * 0.05 / plant, 0.028076 * 0.05 / plant }'
}
