#!/usr/bin/env bash
# LASMA closed loop on transistors
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder).
# LASMA_LOOP_STEP sets the loop deck's largest time step in seconds (2e-12 unless set), for a check at a finer step.
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup

source "$(dirname "$0")/lib/loop.sh"

cycles=10
loop_fit
loop_codes
loop_probe
stop=$(awk -v d="$ref_delay" -v c="$cycles" -v p="$period_ps" 'BEGIN { printf "%.6e\n", d + (c + 0.6) * p * 1e-12 }')
lasma_log "loop deck: $cycles reference cycles, reference delay $ref_delay s, run to $stop s"

# Run the loop
loop_deck "$WORK/loop.sp" "$ref_delay" "$stop"
lasma_spice "$WORK/loop.sp" "$WORK/loop_wave.txt" "$stop"
check_cosim "$WORK/loop.log"
lasma_log "measuring lock, spur and power"
wave=$WORK/loop_wave.txt
"$MEAS" lock --wave "$wave" --dco 'v(clk0)' --ref 'v(ref_clk)' --fb 'v(fb_clk)' \
  --q 'v(q0),v(q1),v(q2),v(q3),v(q4),v(q5),v(q6),v(q7)' --vth "$vth" --n "$n" --step-sign +1 >"$WORK/lock.txt"
"$MEAS" spur --wave "$wave" --signal 'v(clk0)' --vth "$vth" --fref "$fref" --cycles 8 >"$WORK/spur.txt"
"$MEAS" power --wave "$wave" --supply "idda:$vdda" --supply "idd:$vdd" --from "$ref_delay" --to "$stop" >"$WORK/power.txt"

# Count the logic's cycles out of TRACK and its coarse and middle code changes
# A restart through RESET would reload the preset codes, which the lock test alone might not tell from tracking.
"$MEAS" logiclog --log "$WORK/lasma_logic_log.txt" --coarse "$coarse" --middle "$middle" >"$WORK/logic_log.txt" \
  || lasma_fail "cannot read the logic's log $WORK/lasma_logic_log.txt"
logged=$(lasma_get "$WORK/logic_log.txt" logged_cycles)
restarted=$(lasma_get "$WORK/logic_log.txt" cycles_out_of_track)
coarse_changes=$(lasma_get "$WORK/logic_log.txt" coarse_changes)
middle_changes=$(lasma_get "$WORK/logic_log.txt" middle_changes)
[ "$logged" -ge $((cycles / 2)) ] || lasma_fail "the logic logged $logged of $cycles cycles"
[ "$restarted" -eq 0 ] || lasma_log "the logic left TRACK in $restarted cycles"
measured=$(lasma_get "$WORK/lock.txt" locked)

# Print the transistor figures
lasma_show "$WORK/lock.txt"
echo "locked = $((measured == 1 && restarted == 0 ? 1 : 0))"
echo "cycles_out_of_track = $restarted"
echo "coarse_changes = $coarse_changes"
echo "middle_changes = $middle_changes"
echo "spur_dbc = $(lasma_get "$WORK/spur.txt" spur_dbc)"
echo "power_mw = $(lasma_get "$WORK/power.txt" power_mw)"
echo "tap_ps = $tap_ps"
echo "step_ps = $step_ps"

# Stop on a coarse or middle change
# The model comparison judges the filter's response to the step, and a carry would put the reset ratio in its place.
[ "$coarse_changes" -eq 0 ] && [ "$middle_changes" -eq 0 ] \
  || lasma_fail "the step run changed the coarse code $coarse_changes and the middle code $middle_changes times" \
    "from $coarse $middle; log in $WORK/lasma_logic_log.txt"

# Run the model on the transistor run's own codes, gains and step
# The law is fitted at a coarser step and in another deck, so the model's copy of the fit scales k until the law
# gives the probe's frequency at the preset codes. The model starts from the phase that the transistor run shows at
# its first reference edge, so that a placement error of the reference does not count against the model. Its preset
# gives the fraction in 1/4096 code and that first phase as fb_start_ps.
law_preset_hz=$(awk -v hz="$(lasma_get "$WORK/codes.txt" law_hz)" -v g="$(lasma_get "$WORK/codes.txt" law_hz_per_fine)" \
  -v f="$fine" -v c="$checked_fine" 'BEGIN { printf "%.6f\n", hz + g * (f - c) }')
awk -v law="$law_preset_hz" -v hz="$probe_hz" '
  $1 == "dco_k_ps_per_ff" { printf "dco_k_ps_per_ff %.8f\n", $2 * law / hz; next } { print }' \
  "$fitted/lasma_fit.txt" >"$WORK/model_fit.txt"
lasma_log "model step response on the run's codes, gains and step"
e_first_ps=$(lasma_get "$WORK/lock.txt" e_first_ps)
first_ps=$(awk -v e="$e_first_ps" -v l="$lock_offset_ps" 'BEGIN { printf "%.3f\n", e - l }')
awk -v l="$fraction_lsb" -v e="$e_first_ps" '
  $1 == "fraction" { print "fraction", l; next } $1 == "fb_start_ps" { print "fb_start_ps", e; next } { print }' \
  "$WORK/lasma_preset.txt" >"$WORK/model_preset.txt"
"$model" step --fit "$WORK/model_fit.txt" --preset "$WORK/model_preset.txt" --step-ps 0 \
  --cycles $((cycles + 3)) >"$WORK/model_step.txt" 2>"$WORK/model_step.log" \
  || lasma_fail "lasma_model step failed; log in $WORK/model_step.log"

# Compare the two responses cycle by cycle, each less the lock offset
lasma_log "comparing the model with the transistors cycle by cycle"
awk -v l="$lock_offset_ps" '{ printf "%s %.4f\n", $1, $2 - l }' "$WORK/model_step.txt" >"$WORK/model_error.txt"
"$MEAS" compare --model "$WORK/model_error.txt" --wave "$wave" --ref 'v(ref_clk)' --fb 'v(fb_clk)' --vth "$vth" \
  --offset-ps "$lock_offset_ps" --step-ps "$first_ps" --table "$WORK/compare.txt" >"$WORK/compare_figures.txt" \
  || lasma_fail "lasma_meas compare failed"
lasma_show "$WORK/compare.txt" "$WORK/compare_figures.txt"
echo "model_error_pct = $(lasma_get "$WORK/compare_figures.txt" model_error_pct)"
echo "cpu_s = $(lasma_cpu_total)"
lasma_cpu_figures
