#!/usr/bin/env bash
# LASMA settling run
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder).
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup

n=12
fref=250e6
period_ps=4000
fine_offset=6
phase_taps=10
window=20

# Run length
# The lock flag rose at cycles 69, 69 and 65 at tt, ss and ff (115-cycle runs), so 100 cycles leave 12 cycles of
# held lock, more than the detector's 8-cycle loss count, before the judged window starts.
cycles=100
tmax=2p
cosim=$ROOT/build/cosim/lasma_settle_cosim.inc
[ -e "$cosim" ] || lasma_fail "missing $cosim (run make tools first)"
vdd=$(lasma_param vdd)
vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# The TDC's flips need nothing of the other block runs, so where the thread budget allows they run in the background
# (one ngspice run, in a folder of their own) while the law, receiver and retiming runs go on
# The settling run keeps the TDC bench's ramp-driven taps. Its receiver and retiming flop are its own, and the model
# bench's flips with those drivers would need the ring run's p45, which this bench does not make.
lasma_log "block benches at ${SIGNOFF_CORNER:-this corner}"
mkdir -p "$WORK/tdc"
tdc_taps() {
  SIGNOFF_DIR=$WORK/tdc LASMA_WORK=$WORK/tdc LASMA_TDC_PART=taps bash "$ROOT/benches/tdc.sh" >"$WORK/tdc.txt"
}
tdc_pid=
if [ "$(lasma_jobs 2)" -gt 1 ]; then
  tdc_taps &
  tdc_pid=$!
  trap 'lasma_kill_tree "$tdc_pid"' EXIT
else
  tdc_taps || lasma_fail "the TDC bench failed; its run folder is $WORK/tdc"
fi

# Take the codes for 3.0 GHz and the DCO's slopes there from the law fitted to this corner's ring about 3.0 GHz
lasma_log "DCO law about 3.0 GHz"
bash "$ROOT/benches/lib/dco_law.sh" near "$WORK/law.txt" 3.0e9
bash "$ROOT/benches/lib/dco_law.sh" codes "$WORK/law.txt" 3.0e9 >"$WORK/codes.txt"
coarse=$(lasma_get "$WORK/codes.txt" coarse)
middle=$(lasma_get "$WORK/codes.txt" middle)
fine=$(lasma_get "$WORK/codes.txt" fine)
freq=$(lasma_get "$WORK/codes.txt" freq_hz)
hz_per_fine=$(lasma_get "$WORK/codes.txt" hz_per_fine)
hz_per_coarse=$(lasma_get "$WORK/codes.txt" hz_per_coarse)
hz_per_middle=$(lasma_get "$WORK/codes.txt" hz_per_middle)
lasma_log "law codes for 3.0 GHz: $coarse $middle $fine"

# Check the lock point against the fine codes that TRACK holds without a carry
"$MEAS" lockpoint --fine "$fine" --freq-hz "$freq" --hz-per-fine "$hz_per_fine" --target 3.0e9 \
  --window "$LASMA_LOCK_WINDOW" >"$WORK/lock_point.txt" || lasma_fail "no lock point from $WORK/codes.txt"
[ "$(lasma_get "$WORK/lock_point.txt" in_window)" = 1 ] \
  || lasma_fail "the law's lock point at fine $(lasma_get "$WORK/lock_point.txt" lock_fine) is outside fine ${LASMA_LOCK_WINDOW/:/ to }"

# Measure the receiver and retiming delays, then take the TDC's taps
lasma_log "receiver and retiming flop delays"
bash "$ROOT/benches/blocks.sh" refrx >"$WORK/refrx.txt" || lasma_fail "the receiver bench failed"
bash "$ROOT/benches/blocks.sh" retime >"$WORK/retime.txt" || lasma_fail "the retiming bench failed"
lasma_log "waiting for the TDC's flip points"
[ -z "$tdc_pid" ] || wait "$tdc_pid" || lasma_fail "the TDC bench failed; its run folder is $WORK/tdc"
trap - EXIT
tap_ps=$(lasma_get "$WORK/tdc.txt" tap_ps)
lock_offset_ps=$(lasma_get "$WORK/tdc.txt" lock_offset_ps)
clk_q_ps=$(lasma_get "$WORK/retime.txt" clk_q_ps)
refrx_ps=$(lasma_get "$WORK/refrx.txt" delay_ps)

# Size the filter gains
gains=$(lasma_gains "$WORK/codes.txt" "$tap_ps" "$period_ps") || lasma_fail "cannot size the gains from $WORK/codes.txt"
read -r kp ki kp_small ki_small <<<"$gains"
lasma_log "gains: kp $kp ki $ki kp_small $kp_small ki_small $ki_small"

# Write the fitted law and the presets
# The first feedback edge comes phase_taps taps late of flop 4's flip against the third reference edge, with the
# fine code off by fine_offset codes, so the loop must pull in both phase and frequency. The dither is on, as
# CONTROL leaves reset.
ref_delay_ps=1000
fb_start=$(awk -v d="$ref_delay_ps" -v r="$refrx_ps" -v p="$period_ps" -v l="$lock_offset_ps" -v t="$tap_ps" -v c="$phase_taps" \
  'BEGIN { printf "%.3f\n", d + 50 + r + 2 * p + l + c * t }')
cat >"$WORK/lasma_fit.txt" <<FIT
f_hz $freq
coarse_ref $coarse
middle_ref $middle
fine_ref $fine
hz_per_coarse $hz_per_coarse
hz_per_middle $hz_per_middle
hz_per_fine $hz_per_fine
hz_per_fine2 0
t_fb_offset_ps $(awk -v c="$clk_q_ps" 'BEGIN { printf "%.3f\n", c + 40 }')
t_bridge_ps 34
t_code_ps 40
FIT
cat >"$WORK/lasma_preset.txt" <<PRESET
coarse $coarse
middle $middle
fine $((fine + fine_offset))
fraction 0
n $n
kp $kp
ki $ki
kp_small $kp_small
ki_small $ki_small
fb_start_ps $fb_start
dither 1
PRESET

# Write the settling deck
stop=$(awk -v d="$ref_delay_ps" -v c="$cycles" -v p="$period_ps" 'BEGIN { printf "%.6e\n", (d + (c + 0.6) * p) * 1e-12 }')
cat >"$WORK/settle.sp" <<DECK
* LASMA settling run
.include $HEADER
.include $NETLIST
.include $cosim
.option abstol=1e-10 method=trap

* supplies through 1 ohm and 0.1 nH, with the top level's decoupling
Vdd_src vdd_s 0 {vdd}
Rdd vdd_s vdd_l 1
Ldd vdd_l vdd 0.1n
Cdd vdd 0 {10p*cscale}

* reference, 100 ps edges through 100 ohm
Vref ref_s 0 pulse(0 {vdd} ${ref_delay_ps}p 100p 100p 1.9n 4n)
Rref ref_s ref_in 100

* receiver and TDC on transistors
Xrx ref_in ref_clk vdd 0 lasma_refrx
Xtdc ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 lasma_tdc

* behavioural DCO, divider and retiming flop with the logic
Xloop ref_clk q0 q1 q2 q3 q4 q5 q6 q7 fb_clk lock vdd 0 lasma_settle_cosim

* TDC latches start low, since they are symmetric
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0

* wire loads
Cw_ref_clk ref_clk 0 {0.15f*wscale}
Cw_q0 q0 0 {0.15f*wscale}
Cw_q1 q1 0 {0.15f*wscale}
Cw_q2 q2 0 {0.15f*wscale}
Cw_q3 q3 0 {0.15f*wscale}
Cw_q4 q4 0 {0.15f*wscale}
Cw_q5 q5 0 {0.15f*wscale}
Cw_q6 q6 0 {0.15f*wscale}
Cw_q7 q7 0 {0.15f*wscale}
Cw_fb_clk fb_clk 0 {0.15f*wscale}

* keep only the written nodes, which saves memory and a few percent of the run's CPU
.save v(ref_clk) v(fb_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $tmax
wrdata settle_wave.txt v(ref_clk) v(fb_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
DECK

# Run and check the co-simulation's start
lasma_log "settling deck: $cycles reference cycles to ${stop}s at most ${tmax}s a step"
lasma_spice "$WORK/settle.sp" "$WORK/settle_wave.txt" "$stop"
ready=$(grep -c 'LASMA_COSIM_READY' "$WORK/settle.log" || true)
[ "$ready" -ge 2 ] || lasma_fail "the settling model did not start; log in $WORK/settle.log"
lasma_reversals "$WORK/settle.log"
if grep -q 'LASMA_COSIM_ERROR' "$WORK/settle.log"; then
  grep 'LASMA_COSIM_ERROR' "$WORK/settle.log" >&2
  lasma_fail "the settling model reported an error"
fi

# Judge the last reference cycles
lasma_log "judging the last $window reference cycles"
"$MEAS" settle --wave "$WORK/settle_wave.txt" --ref 'v(ref_clk)' --fb 'v(fb_clk)' \
  --q 'v(q0),v(q1),v(q2),v(q3),v(q4),v(q5),v(q6),v(q7)' --vth "$vth" --n "$n" --fref "$fref" --cycles "$window" >"$WORK/settle.txt"
lasma_show "$WORK/settle.txt"

# Read the lock flag and the state from the logic's log
# A restart through RESET leaves the DCO on the preset codes for 16 cycles, which can still read within 0.1% and
# in range, so the run holds lock only when the logic stays in TRACK with the flag high in every judged cycle.
lasma_log "lock flag and state over the last $window of $cycles reference cycles"
"$MEAS" locklog --log "$WORK/lasma_logic_log.txt" --start-ps "$ref_delay_ps" --period-ps "$period_ps" \
  --cycles "$cycles" --window "$window" >"$WORK/lock_flag.txt" || lasma_fail "cannot read the logic's log $WORK/lasma_logic_log.txt"
lasma_show "$WORK/lock_flag.txt"
measured=$(lasma_get "$WORK/settle.txt" locked)
held=$(lasma_get "$WORK/lock_flag.txt" lock_held)

# Print the figures
echo "locked = $((measured == 1 && held == 1 ? 1 : 0))"
echo "lock_rise_cycle = $(lasma_get "$WORK/lock_flag.txt" lock_rise_cycle)"
echo "lock_rise_ns = $(lasma_get "$WORK/lock_flag.txt" lock_rise_ns)"
echo "lock_rises = $(lasma_get "$WORK/lock_flag.txt" lock_rises)"
echo "cycles_lock_low = $(lasma_get "$WORK/lock_flag.txt" window_lock_low)"
echo "cycles_out_of_track = $(lasma_get "$WORK/lock_flag.txt" window_out_of_track)"
echo "freq_error_pct = $(lasma_get "$WORK/settle.txt" freq_error_pct)"
echo "out_of_range = $(lasma_get "$WORK/settle.txt" out_of_range)"
echo "cpu_s = $(lasma_cpu_total)"
lasma_cpu_figures
