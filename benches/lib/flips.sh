#!/usr/bin/env bash
# TDC flip search arithmetic
set -u
set -o pipefail

usage="usage: flips.sh runs LOG [UNRESOLVED] | next BRACKETS RESOLUTION_PS | predict BRACKETS HALF_WIDTH_PS | place RUNS BRACKETS
  | compare FLIPS FLIPS LIMIT_PS"

# Turn the flip deck's 'FLIPRUN nominal stop_ps last_s vth ref_s fb_s after_s q0..q7 e0..e7' lines into 'nominal
# pin word'
# The pin offset is fb_clk's rise less ref_clk's, both at vth, and the word is q7 first. fb_clk must rise after the
# sampling edge's time (after_s), so that a rise on the wrong clock edge is never taken for the stop. e0..e7 are the
# same flops read earlier, and a flop that was undecided then or read the other bit has not resolved. Such a run is
# left out, its nominal offset goes to the file UNRESOLVED when one is given, and the command exits with status 3
# after the other runs; any other fault exits with 1.
# usage: flip_runs LOG [UNRESOLVED]
flip_runs() {
  awk -v unresolved_file="${2:-}" '
    function fail(why) { print "error: " why > "/dev/stderr"; bad = 1; exit 1 }
    function bit(value, flop, when) {
      if (value <= -9) fail("run at " $2 " ps lost q" flop when)
      if (value > 0.25 * vdd && value < 0.75 * vdd) { why = "q" flop " undecided at " value " V" when; return "?" }
      return value >= 0.75 * vdd ? "1" : "0"
    }
    /^FLIPRUN/ {
      if (NF != 24) fail("FLIPRUN line " NR " has " NF " fields, need 24")
      for (i = 2; i <= 24; i++) if ($i !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) fail("FLIPRUN line " NR ": field " i " is no number")
      if ($4 < $3 * 1e-12 * 0.999) fail("run at " $2 " ps stopped at " $4 " s")
      if ($6 <= 0 || $7 <= 0) fail("run at " $2 " ps: no rise of ref_clk or fb_clk")
      if ($7 < $8) fail("run at " $2 " ps: fb_clk rose before the sampling edge")
      vdd = 2 * $5
      word = ""
      why = ""
      for (i = 16; i >= 9; i--) {
        b = bit($i, i - 9, "")
        e = bit($(i + 8), i - 9, " at the early read")
        if (why == "" && e != b) why = "q" (i - 9) " moved after the early read"
        word = word b
      }
      n++
      if (why != "") {
        print "error: run at " $2 " ps: " why > "/dev/stderr"
        if (unresolved_file != "") print $2 > unresolved_file
        open = 1
        next
      }
      printf "%s %.4f %s\n", $2, ($7 - $6) * 1e12, word
    }
    END {
      if (bad) exit bad
      if (n == 0) { print "error: no FLIPRUN line" > "/dev/stderr"; exit 1 }
      if (open) exit 3
    }' "$1"
}

# List the nominal offsets of the next round from 'flop low high' brackets
# One run at a bracket's middle serves every flop whose bracket holds it, so middles closer than half the resolution
# are run once.
flip_next() {
  awk -v r="$2" '
    function fail(why) { print "error: " why > "/dev/stderr"; bad = 1; exit 1 }
    BEGIN { if (!(r > 0)) fail("resolution must be positive") }
    NF != 3 || $1 !~ /^[0-7]$/ { fail("line " NR " is no flop bracket") }
    $3 <= $2 { fail("flop " $1 ": bracket " $2 " to " $3 " is empty") }
    $3 - $2 > r { printf "%.6f\n", ($2 + $3) / 2 }
    END { if (bad) exit 1 }' "$1" \
    | sort -g | awk -v r="$2" 'NR == 1 || $1 - last > r / 2 { print; last = $1 }'
}

# List the runs that bracket each inner flop about the line through flops 0 and 7
# The taps differ by less than 0.15 ps at every corner, so a run half_width on either side of the line brackets
# most inner flips. A run that would fall outside the flop's bracket is left out, and a missed flip is then found
# by halving as before.
flip_predict() {
  awk -v w="$2" '
    function fail(why) { print "error: " why > "/dev/stderr"; bad = 1; exit 1 }
    BEGIN { if (!(w > 0)) fail("half width must be positive") }
    NF != 3 || $1 !~ /^[0-7]$/ || $2 !~ /^-?[0-9.]+$/ || $3 !~ /^-?[0-9.]+$/ { fail("line " NR " is no flop bracket") }
    $3 <= $2 { fail("flop " $1 ": bracket " $2 " to " $3 " is empty") }
    { lo[$1] = $2; hi[$1] = $3 }
    END {
      if (bad) exit 1
      for (i = 0; i < 8; i++) if (!(i in lo)) { print "error: flop " i " missing" > "/dev/stderr"; exit 1 }
      first = (lo[0] + hi[0]) / 2
      tap = ((lo[7] + hi[7]) / 2 - first) / 7
      if (!(tap > 0)) { print "error: flop 7 does not lie above flop 0" > "/dev/stderr"; exit 1 }
      for (i = 1; i < 7; i++) {
        p = first + i * tap
        if (p - w > lo[i] && p - w < hi[i]) printf "%.6f\n", p - w
        if (p + w > lo[i] && p + w < hi[i]) printf "%.6f\n", p + w
      }
    }' "$1" | sort -g
}

# Place each flip halfway between the pin offsets of its bracketing runs
flip_place() {
  awk '
    BEGIN { CONVFMT = "%.12g" }
    function fail(why) { print "error: " why > "/dev/stderr"; bad = 1; exit 1 }
    NR == FNR {
      if (NF != 3) fail("run line " FNR " is not nominal, pin offset and word")
      pin[$1 + 0] = $2; next
    }
    NF != 3 || $1 !~ /^[0-7]$/ { fail("bracket line " FNR " is no flop bracket") }
    !(($2 + 0) in pin) || !(($3 + 0) in pin) { fail("flop " $1 ": no run at " $2 " or " $3 " ps") }
    pin[$3 + 0] <= pin[$2 + 0] { fail("flop " $1 ": the pin offsets of its bracket are not in order") }
    { printf "%d %.4f\n", $1, (pin[$2 + 0] + pin[$3 + 0]) / 2; n++ }
    END {
      if (bad) exit 1
      if (n != 8) { print "error: " n " brackets, need 8" > "/dev/stderr"; exit 1 }
    }' "$1" "$2"
}

# Compare two sets of flip points, flop by flop
# Prints each flop's move (second less first) and the largest, and fails when a flop moved by more than the limit.
flip_compare() {
  awk -v limit="$3" '
    function fail(why) { print "error: " why > "/dev/stderr"; bad = 1; exit 1 }
    NF == 0 || $1 ~ /^#/ { next }
    NF != 2 || $1 !~ /^[0-7]$/ || $2 !~ /^-?[0-9]+(\.[0-9]*)?$/ { fail(FILENAME " line " FNR " is no flop and flip") }
    NR == FNR { if ($1 in a) fail("flop " $1 " given twice"); a[$1] = $2; next }
    { if ($1 in b) fail("flop " $1 " given twice"); b[$1] = $2 }
    END {
      if (bad) exit 1
      for (i = 0; i < 8; i++) {
        if (!(i in a) || !(i in b)) { print "error: flop " i " missing" > "/dev/stderr"; exit 1 }
        d = b[i] - a[i]; printf "flip%d_move_ps = %.4f\n", i, d
        m = d < 0 ? -d : d
        if (m > worst) { worst = m; which = i }
      }
      printf "flip_move_max_ps = %.4f\n", worst
      printf "flip_move_flop = %d\n", which
      if (worst >= limit) { printf "error: flop %d moved %.4f ps, limit %s\n", which, worst, limit > "/dev/stderr"; exit 1 }
    }' "$1" "$2"
}

case "${1:-}" in
  runs) flip_runs "${2:?$usage}" "${3:-}" ;;
  next) flip_next "${2:?$usage}" "${3:?$usage}" ;;
  predict) flip_predict "${2:?$usage}" "${3:?$usage}" ;;
  place) flip_place "${2:?$usage}" "${3:?$usage}" ;;
  compare) flip_compare "${2:?$usage}" "${3:?$usage}" "${4:?$usage}" ;;
  *) echo "$usage" >&2; exit 2 ;;
esac
