#!/usr/bin/env bash
# LASMA phase spacing under mismatch
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder). The netlist
# must hold lasma_dco, lasma_buf, lasma_div, lasma_retime and the kit cells they use.
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup

samples=30
parallel=$(lasma_jobs 4) || exit 1
per_fin_mv=56.6
floor_mv=20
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

# Copy the netlist with a threshold offset on every transistor
# Mismatch follows area, so each device line draws its sigma from its own fins, per_fin_mv over the root of nfin
# and never under floor_mv, and splitting a device into units at the same fins leaves its spread where it was. Each
# line draws its own agauss at expansion, so every instance of a subcircuit, the kit cells' included, gets an
# independent offset. The sample's seed option must come before the header's, since ngspice keeps the first seed
# option that it reads and warns about the rest.
rule=(--per-fin-mv "$per_fin_mv" --floor-mv "$floor_mv")
"$MEAS" mismatch "${rule[@]}" --netlist "$NETLIST" --out "$WORK/cells_mismatch.sp" >"$WORK/cells_mismatch.txt" \
  || lasma_fail "cannot add threshold offsets to $NETLIST"
devices=$(lasma_get "$WORK/cells_mismatch.txt" devices)
kit_devices=$(awk '/^\.subckt/ { kit = ($2 ~ /ASAP7/) } kit && /delvtrand=/ { n++ } END { print n + 0 }' "$WORK/cells_mismatch.sp")
[ "$kit_devices" -gt 0 ] || lasma_fail "no kit cell transistors in $NETLIST"
lasma_log "every instance of $devices transistor lines draws an offset by its fins, $kit_devices of the lines in kit cells"

# Take the codes nearest 3.5 GHz from the corner's DCO law
# No trim runs, so the ring stays where the codes put it, and the zero-offset sample must land within 1.5% of the
# target. The law is measured on this ring, so a change to the ring or its banks moves the codes with it. It is
# fitted to seven code sets about 3.5 GHz alone, since no other code is used.
export LASMA_WORK=$WORK
lasma_log "DCO law about $target_hz Hz"
bash "$ROOT/benches/lib/dco_law.sh" near "$WORK/law.txt" "$target_hz"
bash "$ROOT/benches/lib/dco_law.sh" codes "$WORK/law.txt" "$target_hz" >"$WORK/law_codes.txt"
coarse=$(lasma_get "$WORK/law_codes.txt" coarse)
middle=$(lasma_get "$WORK/law_codes.txt" middle)
fine=$(lasma_get "$WORK/law_codes.txt" fine)
codes="$coarse $middle $fine"
lasma_log "law codes for $target_hz Hz: $codes"

# Divide by 14, the ratio for 3.5 GHz
ratio=14
divide_bits=$((ratio - 8))

# Derive the top level without the receiver and the TDC
# The reference is held, so neither block moves or loads the ring. Everything else is lasma_top as drawn, the
# divider and retiming flop on p180 and p45 included. The detector's copy keeps the retiming flop and its clock
# buffer.
awk '
  NR == 1 { print "* LASMA top level for the phase bench, less the receiver and the TDC"; next }
  /^\.subckt lasma_(top|detector) / { name = $2; $2 = name "_phase"; inside = 1; print; next }
  /^\.ends lasma_(top|detector)/ { print ".ends " name "_phase"; inside = 0; next }
  inside && /^[Xx]/ {
    skip = ($NF == "lasma_refrx" || $NF == "lasma_tdc"); if (skip) { dropped[$NF]++; next }
    if ($NF == "lasma_detector") { $NF = "lasma_detector_phase"; renamed++ }
  }
  inside && /^\+/ && skip { next }
  /^[^+]/ { skip = 0 }
  { print }
  END { exit !(dropped["lasma_refrx"] == 1 && dropped["lasma_tdc"] == 1 && renamed == 1) }' "$ROOT/spice/lasma_top.sp" \
  >"$WORK/lasma_top_phase.sp" || lasma_fail "spice/lasma_top.sp does not hold one receiver and one TDC to leave out"

# Write one sample's deck
# usage: phase_deck NAME SEED ANALYSIS
# Seed 0 is the zero-offset sample, and ANALYSIS no only lists the draws.
# Every deck lists its transistors as expanded, each with its fins and offset, for the draw check. A deck without
# an analysis quits with 0, since ngspice otherwise exits with 1 for running no simulation.
phase_deck() {
  local name=$1 seed=$2 analysis=$3 seed_line="" scale=0 run_lines="" quit_line="quit 0"
  [ "$seed" -eq 0 ] || { seed_line=".option seed=$seed"; scale=1; }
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
.param mismatch_scale=$scale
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
listing expand
$run_lines
echo phase_end
$quit_line
.endc
.end
DECK
}

# Run one sample and write its row
# Each run settles for 1 ns, three and a half cycles, which brings the spacing within 0.05 ps of where it stays,
# and measures the next four cycles. 2.5 ps is 114 steps a cycle at 3.5 GHz.
run_sample() {
  local sample=$1 name=phase_$1 period_ps spacing_ps error_ps ring_error_ps
  phase_deck "$name" "$sample" yes
  lasma_spice "$WORK/$name.sp" "$WORK/${name}_wave.txt" "$stop"
  grep -q '^phase_end' "$WORK/$name.log" || lasma_fail "ngspice did not reach the end of $name.sp; log in $WORK/$name.log"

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

# Parse sample 1 again for the draw check
phase_deck phase_repeat 1 no
lasma_ngspice "$WORK/phase_repeat.sp"
grep -q '^phase_end' "$WORK/phase_repeat.log" || lasma_fail "ngspice did not reach the end of phase_repeat.sp"

# Check every transistor's draws against its own sigma
# The zero-offset sample draws nothing, every mismatch draw is a number of its own, seed 1 draws alike on a second
# parse, and the draws over each transistor's sigma have unit rms, for each fin count and for all together.
listings=$(for sample in $(seq 1 "$samples"); do printf '%s,' "$WORK/phase_$sample.log"; done)
draws=$WORK/phase_draws.txt
"$MEAS" mismatch "${rule[@]}" --listings "${listings%,}" --zero "$WORK/phase_0.log" --repeat "$WORK/phase_repeat.log" \
  >"$draws" || lasma_fail "the offsets are not independent draws by the fin rule; logs in $WORK"
least_mv=$(lasma_get "$draws" sigma_min_mv)
most_mv=$(lasma_get "$draws" sigma_max_mv)
ratio=$(lasma_get "$draws" drawn_rms_ratio)
lasma_log "offsets: $(lasma_get "$draws" draws) draws on $(lasma_get "$draws" devices) transistors, sigma $least_mv to" \
  "$most_mv mV, rms $ratio of each one's sigma, seed 1 draws them again alike"

# Print the figures
lasma_show "$table"
awk '!/^#/ { e = $4 < 0 ? -$4 : $4; printf "spacing_error_ps = %.4f\n", e }' "$table"
awk -v least="$least_mv" -v most="$most_mv" -v per_fin="$per_fin_mv" -v ratio="$ratio" '
  /^#/ { next }
  $1 == 0 { systematic = $4; freq = $2; next }
  { n++; e += $4; ee += $4 * $4; r += $5; rr += $5 * $5; b += $6; bb += $6 * $6 }
  END {
    printf "sigma_vth_mv = %.3f\n", least
    printf "sigma_vth_max_mv = %.3f\n", most
    printf "per_fin_mv = %g\n", per_fin
    printf "samples = %d\n", n
    printf "systematic_ps = %.4f\n", systematic
    printf "spacing_mean_ps = %.4f\n", e / n
    printf "spacing_sigma_ps = %.4f\n", sqrt((ee - e * e / n) / (n - 1))
    printf "ring_sigma_ps = %.4f\n", sqrt((rr - r * r / n) / (n - 1))
    printf "buffer_sigma_ps = %.4f\n", sqrt((bb - b * b / n) / (n - 1))
    printf "drawn_rms_ratio = %.4f\n", ratio
    printf "freq_ghz = %.4f\n", freq
  }' "$table"
echo "cpu_s = $(lasma_cpu_total)"
lasma_cpu_figures
