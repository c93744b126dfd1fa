#!/usr/bin/env bash
# LASMA phase spacing under mismatch
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder). The netlist
# must hold lasma_dco, lasma_buf, lasma_div, lasma_retime and the kit cells they use.
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup

samples=30
parallel=${LASMA_JOBS:-4}
sigma_v=0.02
target_hz=3.5e9
step=2.5e-12
settle=1.0e-9
stop=2.2e-9

# Read the corner
vdd=$(lasma_param vdd)
vdda=$(lasma_param vdda)
half=$(awk -v v="$vdda" 'BEGIN { printf "%.6g", v / 2 }')
banks=$ROOT/spice/lasma_dco_banks.inc
[ -e "$banks" ] || lasma_fail "missing $banks (run make banks)"

# Take the codes nearest 3.5 GHz from the corner's DCO law
# No trim runs, so the ring stays where the codes put it, and the zero-offset sample must land within 1.5% of the
# target. The law is measured on this ring, so a change to the ring or its banks moves the codes with it.
export LASMA_WORK=$WORK
lasma_log "DCO law"
bash "$ROOT/benches/lib/dco_law.sh" fit "$WORK/law.txt"
bash "$ROOT/benches/lib/dco_law.sh" codes "$WORK/law.txt" "$target_hz" >"$WORK/law_codes.txt"
coarse=$(lasma_get "$WORK/law_codes.txt" coarse)
middle=$(lasma_get "$WORK/law_codes.txt" middle)
fine=$(lasma_get "$WORK/law_codes.txt" fine)
codes="$coarse $middle $fine"
lasma_log "law codes for $target_hz Hz: $codes"

# Divide by 14, the ratio for 3.5 GHz
ratio=14
divide_bits=$((ratio - 8))

# Copy the netlist with a threshold offset on every transistor
# Each device line draws its own agauss at expansion, so every instance of a subcircuit, the kit cells' included,
# gets an independent offset. The sample's seed option must come before the header's, since ngspice keeps the
# first seed option that it reads and warns about the rest.
awk '
  toupper(substr($1, 1, 1)) == "N" {
    if (NF < 6 || $6 !~ /^[np]mos/) { printf "device line without a BSIM-CMG model: %s\n", $0 > "/dev/stderr"; bad = 1; exit 1 }
    $6 = $6 " delvtrand={agauss(0,mismatch_sigma,1)}"
    n++
  }
  { print }
  END { if (!bad && n == 0) { print "no transistors" > "/dev/stderr"; exit 1 } }' "$NETLIST" >"$WORK/cells_mismatch.sp" \
  || lasma_fail "cannot add threshold offsets to $NETLIST"
devices=$(grep -c 'delvtrand=' "$WORK/cells_mismatch.sp")
kit_devices=$(awk '/^\.subckt/ { kit = ($2 ~ /ASAP7/) } kit && /delvtrand=/ { n++ } END { print n + 0 }' "$WORK/cells_mismatch.sp")
[ "$kit_devices" -gt 0 ] || lasma_fail "no kit cell transistors in $NETLIST"
lasma_log "every instance of $devices transistor lines draws an offset, $kit_devices of the lines in kit cells"

# Derive the top level without the receiver and the TDC
# The reference is held, so neither block moves or loads the ring. Everything else is lasma_top as drawn, the
# divider and retiming flop on p180 and p45 included.
awk '
  NR == 1 { print "* LASMA top level for the phase bench, less the receiver and the TDC"; next }
  /^\.subckt lasma_top / { $2 = "lasma_top_phase"; inside = 1; print; next }
  /^\.ends lasma_top/ { print ".ends lasma_top_phase"; inside = 0; next }
  inside && /^[Xx]/ { skip = ($NF == "lasma_refrx" || $NF == "lasma_tdc"); if (skip) { dropped[$NF]++; next } }
  inside && /^\+/ && skip { next }
  /^[^+]/ { skip = 0 }
  { print }
  END { exit !(dropped["lasma_refrx"] == 1 && dropped["lasma_tdc"] == 1) }' "$ROOT/spice/lasma_top.sp" \
  >"$WORK/lasma_top_phase.sp" || lasma_fail "spice/lasma_top.sp does not hold one receiver and one TDC to leave out"

# Pick the transistors whose offsets every run prints
probes=(
  xtop.xdco.xa0_0.nn xtop.xdco.xa0_1.nn xtop.xdco.xb3_2.np xtop.xdco.xx0a_0.nn xtop.xdco.xx2b_3.np
  xtop.xdco.xk0.xc0.ns xtop.xdco.xk45.xc0.ns xtop.xdco.xdc0.nm0 xtop.xdco.xdc1.nm0 xtop.xdco.xdf5.nm4
  xtop.xb0.x0.nn xtop.xb0.x1.nn xtop.xb90.x2.np xtop.xo0a.x0.nn xtop.xo90b.x3.np
  xtop.xdiv.x0.nqu1 xtop.xdiv.x1.nqu1 xtop.xrt.nb3
)
print_draws="print"
for probe in "${probes[@]}"; do print_draws+=" @n.$probe[delvtrand]"; done

# Write one sample's deck
# usage: phase_deck NAME SEED SIGMA_V ANALYSIS
# Seed 0 is the zero-offset sample, and ANALYSIS no only prints the draws.
# A deck without an analysis quits with 0, since ngspice otherwise exits with 1 for running no simulation.
phase_deck() {
  local name=$1 seed=$2 sigma=$3 analysis=$4 seed_line="" run_lines="" quit_line="quit 0"
  [ "$seed" -eq 0 ] || seed_line=".option seed=$seed"
  if [ "$analysis" != no ]; then
    run_lines="tran $step $stop 0 $step uic
wrdata ${name}_wave.txt v(clk0) v(clk90) v(xtop.p0) v(xtop.p90)"
    quit_line=""
  fi
  cat >"$WORK/$name.sp" <<DECK
* LASMA phase spacing, sample $seed
$seed_line
.include $HEADER
.include $WORK/cells_mismatch.sp
.include $banks
.include $WORK/lasma_top_phase.sp
.param mismatch_sigma=$sigma
.option klu abstol=1e-10 method=trap

* supplies through 1 ohm and 0.1 nH
Vdda_src vdda_s 0 {vdda}
Rdda vdda_s vdda_l 1
Ldda vdda_l vdda 0.1n
Vdd_src vdd_s 0 {vdd}
Rdd vdd_s vdd_l 1
Ldd vdd_l vdd 0.1n

* codes and divide ratio, held
$(awk -v c="$coarse" -v m="$middle" -v f="$fine" -v s="$divide_bits" 'BEGIN {
    split("c m f s", bank, " "); code["c"] = c; code["m"] = m; code["f"] = f; code["s"] = s
    for (b = 1; b <= 4; b++) for (bit = 0; bit < (bank[b] == "s" ? 3 : 6); bit++)
      printf "V%s%d %s%d 0 %s\n", bank[b], bit, bank[b], bit, int(code[bank[b]] / 2 ^ bit) % 2 ? "{vdd}" : "0"
  }')

* ring, phase buffers, divider and retiming flop
* The receiver's and the TDC's pins are tied to ground, as neither is in this copy of the top level.
Xtop 0 clk0 clk90 0 fb_clk 0 0 0 0 0 0 0 0
+ c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 s0 s1 s2 vdda vdd 0 lasma_top_phase

* tree loads
Cclk0 clk0 0 {20f*cscale}
Cclk90 clk90 0 {20f*cscale}

* start from a differential kick
.ic v(vdda)={vdda} v(vdd)={vdd} v(xtop.p0)=0 v(xtop.p180)={vdda}

.control
set wr_singlescale
set wr_vecnames
$print_draws
$run_lines
echo phase_end
$quit_line
.endc
.end
DECK
}

# Read a run's printed offsets, one 'name value' line a transistor
draws_of() {
  awk '$1 ~ /^@n\..*\[delvtrand\]$/ && $2 == "=" { sub(/^@n\./, "", $1); sub(/\[delvtrand\]$/, "", $1); print $1, $3 }' "$1"
}

# Run one sample and write its row
# Each run settles for 1 ns, three and a half cycles, which brings the spacing within 0.05 ps of where it stays,
# and measures the next four cycles. 2.5 ps is 114 steps a cycle at 3.5 GHz.
run_sample() {
  local sample=$1 name=phase_$1 sigma period_ps spacing_ps error_ps ring_error_ps
  sigma=$([ "$sample" -eq 0 ] && echo 0 || echo "$sigma_v")
  phase_deck "$name" "$sample" "$sigma" yes
  lasma_spice "$WORK/$name.sp" "$WORK/${name}_wave.txt" "$stop"
  grep -q '^phase_end' "$WORK/$name.log" || lasma_fail "ngspice did not reach the end of $name.sp; log in $WORK/$name.log"
  draws_of "$WORK/$name.log" >"$WORK/${name}_draws.txt"
  [ "$(wc -l <"$WORK/${name}_draws.txt")" -eq "${#probes[@]}" ] \
    || lasma_fail "$name printed $(wc -l <"$WORK/${name}_draws.txt") of ${#probes[@]} offsets; log in $WORK/$name.log"

  # Measure the outputs and the ring nodes
  "$MEAS" spacing --wave "$WORK/${name}_wave.txt" --from-signal 'v(clk0)' --to-signal 'v(clk90)' --vth "$half" \
    --from "$settle" --to "$stop" >"$WORK/${name}_outputs.txt" || lasma_fail "lasma_meas spacing failed on $name"
  "$MEAS" spacing --wave "$WORK/${name}_wave.txt" --from-signal 'v(xtop.p0)' --to-signal 'v(xtop.p90)' --vth "$half" \
    --from "$settle" --to "$stop" >"$WORK/${name}_ring.txt" || lasma_fail "lasma_meas spacing failed on the ring of $name"
  period_ps=$(lasma_get "$WORK/${name}_outputs.txt" period_ps)
  spacing_ps=$(lasma_get "$WORK/${name}_outputs.txt" spacing_ps)
  error_ps=$(lasma_get "$WORK/${name}_outputs.txt" error_ps)
  ring_error_ps=$(lasma_get "$WORK/${name}_ring.txt" error_ps)
  awk -v k="$sample" -v p="$period_ps" -v s="$spacing_ps" -v e="$error_ps" -v r="$ring_error_ps" \
    'BEGIN { printf "%d %.5f %.4f %.4f %.4f %.4f\n", k, 1000 / p, s, e, r, e - r }' >"$WORK/${name}_row.txt"
  lasma_log "sample $sample: $(awk '{ printf "%s GHz, spacing %s ps, error %s ps, ring %s ps", $2, $3, $4, $5 }' "$WORK/${name}_row.txt")"
}

# Run every sample, a few side by side
# Each sample writes files of its own; the table is put together in sample order once all have ended.
trap lasma_kill_jobs EXIT
lasma_log "$((samples + 1)) samples, $parallel at a time"
running=0
for sample in $(seq 0 "$samples"); do
  if [ "$running" -ge "$parallel" ]; then
    wait -n || lasma_fail "a sample failed; logs in $WORK"
    running=$((running - 1))
  fi
  run_sample "$sample" &
  running=$((running + 1))
done
while [ "$running" -gt 0 ]; do
  wait -n || lasma_fail "a sample failed; logs in $WORK"
  running=$((running - 1))
done
table=$WORK/phase_samples.txt
{
  echo "# sample freq_ghz spacing_ps error_ps ring_error_ps buffer_error_ps"
  for sample in $(seq 0 "$samples"); do cat "$WORK/phase_${sample}_row.txt"; done
} >"$table" || lasma_fail "a sample left no row in $WORK"

# Check the frequencies
# Mismatch moves the ring by about a percent, so the mismatch samples have a wider band than the zero-offset one.
awk -v t="$target_hz" '
  !/^#/ { d = ($2 * 1e9 - t) / t; if (d < 0) d = -d; if (d > ($1 == 0 ? 0.015 : 0.05)) { print "sample " $1 " runs at " $2 " GHz"; bad = 1 } }
  END { exit bad }' "$table" >&2 || lasma_fail "the DCO is not near 3.5 GHz at codes $codes; samples in $table"

# Check the draws
# The zero-offset sample has no offset, every mismatch draw is a number of its own, and together they have the
# stated sigma within 2 mV, about three standard errors for this count.
for sample in $(seq 0 "$samples"); do sed "s/^/$sample /" "$WORK/phase_${sample}_draws.txt"; done >"$WORK/phase_draws.txt"
drawn_mv=$(awk -v s="$sigma_v" '
  $1 == 0 { if ($3 + 0 != 0) zero = 1; next }
  { if ($3 in seen) twice = 1; seen[$3] = 1; n++; sum += $3 * $3 }
  END {
    if (zero) { print "the zero-offset sample drew an offset" > "/dev/stderr"; exit 1 }
    if (twice) { print "two mismatch draws are equal" > "/dev/stderr"; exit 1 }
    drawn = sqrt(sum / n)
    if (drawn < s - 0.002 || drawn > s + 0.002) { printf "the draws have a sigma of %.4f V\n", drawn > "/dev/stderr"; exit 1 }
    printf "%.3f\n", drawn * 1000
  }' "$WORK/phase_draws.txt") || lasma_fail "the offsets are not independent draws of ${sigma_v} V; list in $WORK/phase_draws.txt"

# Parse sample 1 again and check that it draws the same offsets
phase_deck phase_repeat 1 "$sigma_v" no
lasma_ngspice "$WORK/phase_repeat.sp"
grep -q '^phase_end' "$WORK/phase_repeat.log" || lasma_fail "ngspice did not reach the end of phase_repeat.sp"
draws_of "$WORK/phase_repeat.log" >"$WORK/phase_repeat_draws.txt"
cmp -s "$WORK/phase_repeat_draws.txt" "$WORK/phase_1_draws.txt" \
  || lasma_fail "seed 1 drew other offsets on a second parse; see $WORK/phase_repeat_draws.txt"
lasma_log "offsets: sigma $drawn_mv mV over the ${#probes[@]} printed in each sample, seed 1 draws them again alike"

# Print the figures
lasma_show "$table"
awk '!/^#/ { e = $4 < 0 ? -$4 : $4; printf "spacing_error_ps = %.4f\n", e }' "$table"
awk -v s="$sigma_v" -v d="$drawn_mv" '
  /^#/ { next }
  $1 == 0 { systematic = $4; freq = $2; next }
  { n++; e += $4; ee += $4 * $4; r += $5; rr += $5 * $5; b += $6; bb += $6 * $6 }
  END {
    printf "sigma_vth_mv = %g\n", s * 1000
    printf "samples = %d\n", n
    printf "systematic_ps = %.4f\n", systematic
    printf "spacing_mean_ps = %.4f\n", e / n
    printf "spacing_sigma_ps = %.4f\n", sqrt((ee - e * e / n) / (n - 1))
    printf "ring_sigma_ps = %.4f\n", sqrt((rr - r * r / n) / (n - 1))
    printf "buffer_sigma_ps = %.4f\n", sqrt((bb - b * b / n) / (n - 1))
    printf "drawn_sigma_mv = %s\n", d
    printf "freq_ghz = %.4f\n", freq
  }' "$table"
echo "cpu_s = $(lasma_cpu_total)"
