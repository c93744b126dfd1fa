# Closed loop on transistors: fit, codes, probe and deck, shared by the loop and track benches (sourced)
# Source benches/lib/common.sh and call lasma_setup first.

n=12
fref=250e6
target_hz=3.0e9
period_ps=4000
step_error=3
# A 2 ps step reads the ring about 0.05% fast and moves the TDC's flips by under a picosecond against 1 ps. The
# codes are checked at this same step.
tmax=${LASMA_LOOP_STEP:-2e-12}
cosim=$ROOT/build/cosim/lasma_logic_cosim.inc
model=$ROOT/build/bin/lasma_model
[ -e "$cosim" ] || lasma_fail "missing $cosim (run make tools first)"
[ -x "$model" ] || lasma_fail "missing $model (run make model-tools first)"

# Fit the model to this corner's blocks
# The model bench's parts run in their own folder and leave there the DCO law, the TDC's flip points and taps (taken
# with the receiver and retiming flop driving the TDC), and the fit file, which the loop benches use for their codes,
# gains, lock offset and step, and the model's run. The comparison is noiseless, so the ring run has no kicks and the
# noise runs are left out (LASMA_NOISELESS).
# The flips are searched to brackets of 1/4 ps, not the model bench's 1/16 ps. The loop deck's own 2 ps step moves
# its TDC's flips by tenths of a picosecond, which sets the comparison's floor, and the step lies 4 ps from either
# of its flips.
loop_fit() {
  lasma_log "block benches at ${SIGNOFF_CORNER:-this corner}"
  fitted=$WORK/model
  mkdir -p "$fitted"
  SIGNOFF_DIR=$fitted LASMA_WORK=$fitted LASMA_NOISELESS=1 LASMA_FLIPS_RESOLUTION_PS=0.25 \
    bash "$ROOT/benches/model.sh" law refrx ring flips edges fit \
    >"$fitted/out.txt" \
    || lasma_fail "the model bench's block runs failed; its run folder is $fitted"
  local needed
  for needed in law.txt lasma_fit.txt flips/out.txt flips/tdc_flips.txt; do
    [ -s "$fitted/$needed" ] || lasma_fail "the model bench left no $fitted/$needed"
  done
}

# Find the fine code and fraction at which a DCO running at HZ on code FINE reaches 3.0 GHz
# usage: lock_point FINE HZ NAME, prints "fine fraction_lsb", the fraction in 1/4096 code, and keeps NAME.txt
# A lock point outside the window would make the step's first updates carry into the middle bank.
lock_point() {
  "$MEAS" lockpoint --fine "$1" --freq-hz "$2" --hz-per-fine "$hz_per_fine" --target "$target_hz" \
    --window "$LASMA_LOCK_WINDOW" >"$WORK/$3.txt" || lasma_fail "no lock point from fine $1 at $2 Hz"
  [ "$(lasma_get "$WORK/$3.txt" in_window)" = 1 ] \
    || lasma_fail "the lock point from fine $1 at $2 Hz lies at fine $(lasma_get "$WORK/$3.txt" lock_fine)," \
      "outside fine ${LASMA_LOCK_WINDOW/:/ to }"
  echo "$(lasma_get "$WORK/$3.txt" lock_code) $(lasma_get "$WORK/$3.txt" lock_fraction_lsb)"
}

# Take the codes for 3.0 GHz from the law, checked at the loop's step, then the taps, the step and the gains
loop_codes() {
  local placed ones gains
  lasma_law_codes "$fitted/law.txt" "$target_hz" "$WORK/codes.txt" "$tmax"
  coarse=$(lasma_get "$WORK/codes.txt" coarse)
  middle=$(lasma_get "$WORK/codes.txt" middle)

  # place the lock point by the check
  checked_fine=$(lasma_get "$WORK/codes.txt" fine)
  checked_hz=$(lasma_get "$WORK/codes.txt" freq_hz)
  hz_per_fine=$(lasma_get "$WORK/codes.txt" hz_per_fine)
  placed=$(lock_point "$checked_fine" "$checked_hz" lock_check) || exit 1
  read -r fine fraction_lsb <<<"$placed"

  # read the TDC taps and lock offset
  tap_ps=$(lasma_get "$fitted/flips/out.txt" tap_ps)
  lock_offset_ps=$(lasma_get "$fitted/flips/out.txt" lock_offset_ps)

  # place the step in the middle of the code that decodes to step_error
  # A step of a whole number of taps would sit on a flip, where the first word reads either neighbouring code.
  ones=$(((step_error + 9) / 2))
  step_ps=$(awk -v ones="$ones" -v lock="$lock_offset_ps" '{ flip[$1] = $2 }
    END { if (!((ones - 1) in flip) || !(ones in flip)) exit 1; printf "%.3f\n", (flip[ones - 1] + flip[ones]) / 2 - lock }' \
    "$fitted/flips/tdc_flips.txt") || lasma_fail "no flip points in $fitted/flips/tdc_flips.txt"
  lasma_log "step $step_ps ps late of flop 4's flip (error $step_error)"

  # size the filter gains
  gains=$(lasma_gains "$WORK/codes.txt" "$tap_ps" "$period_ps") || lasma_fail "cannot size the gains from $WORK/codes.txt"
  read -r kp ki kp_small ki_small <<<"$gains"
  lasma_log "gains: kp $kp ki $ki kp_small $kp_small ki_small $ki_small"
}

# Write the presets in FOLDER (the run folder unless given), the fine code FINE_OFFSET codes from the lock point
# The dither is on, as CONTROL leaves reset.
# usage: write_preset [FOLDER [FINE_OFFSET]]
write_preset() {
  local folder=${1:-$WORK} offset=${2:-0}
  cat >"$folder/lasma_preset.txt" <<PRESET
coarse $coarse
middle $middle
fine $((fine + offset))
fraction $(awk -v l="$fraction_lsb" 'BEGIN { printf "%.8f\n", l / 4096 }')
n $n
kp $kp
ki $ki
kp_small $kp_small
ki_small $ki_small
fb_start_ps 0
dither 1
PRESET
}

# Write the loop deck
# usage: loop_deck DECK REF_DELAY_S STOP_S [SAVE [CONTROL]], with the deck's path in the folder where it runs
# SAVE lists the vectors to keep, and CONTROL replaces the transient and its writing.
loop_deck() {
  local wave
  wave=$(basename "${1%.sp}")_wave.txt
  local save=${4:-} control=${5:-"tran 1p $3 0 $tmax uic
let idda = -i(vdda_src)
let idd = -i(vdd_src)
wrdata $wave v(ref_clk) v(fb_clk) v(clk0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) idda idd"}
  cat >"$1" <<DECK
* LASMA closed loop on transistors
.include $HEADER
.include $NETLIST
.include $ROOT/spice/lasma_dco_banks.inc
.include $ROOT/spice/lasma_top.sp
.include $cosim
* KLU ran this deck a fifth faster than the default solver, with the same edges to 1e-17 s.
.option klu abstol=1e-10 method=trap

* supplies through 1 ohm and 0.1 nH
Vdda_src vdda_s 0 {vdda}
Rdda vdda_s vdda_l 1
Ldda vdda_l vdda 0.1n
Vdd_src vdd_s 0 {vdd}
Rdd vdd_s vdd_l 1
Ldd vdd_l vdd 0.1n

* reference, 100 ps edges through 100 ohm
Vref ref_s 0 pulse(0 {vdd} $2 100p 100p 1.9n 4n)
Rref ref_s ref_in 100

* loop
Xtop ref_in clk0 clk90 ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7
+ c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 s0 s1 s2 vdda vdd 0 lasma_top
Xlogic ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7
+ c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 s0 s1 s2 lock vdd 0 lasma_logic_cosim

* tree loads
Cclk0 clk0 0 {20f*cscale}
Cclk90 clk90 0 {20f*cscale}

* start state
* The divider's dynamic nodes have no operating point, so the run starts from these levels (uic).
.ic v(vdda)={vdda} v(vdd)={vdd} v(xtop.p0)=0 v(xtop.p180)={vdda}
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
$save

.control
set wr_singlescale
set wr_vecnames
$control
.endc
.end
DECK
}

# Check the co-simulation's start and its time reversals
# usage: check_cosim LOG
check_cosim() {
  grep -q 'LASMA_COSIM_READY' "$1" || lasma_fail "the logic did not start; log in $1"
  lasma_reversals "$1"
  if grep -q 'LASMA_COSIM_ERROR' "$1"; then
    grep 'LASMA_COSIM_ERROR' "$1" >&2
    lasma_fail "the logic reported an error; log in $1"
  fi
}

# Find the feedback edges and the DCO frequency with codes held, then place the reference for the late step
# The logic first acts on the second reference edge, so edges before it are those of the preset codes. The probe's
# frequency places the fraction, and a lock point on another fine code needs a probe of its own, since the
# feedback edges move with the code. The reference edge is then moved so that ref_clk leads the first settled
# feedback edge by the lock offset and the step.
loop_probe() {
  local probe_ref=1.0e-9 attempt placed probed_fine
  vdd=$(lasma_param vdd)
  vdda=$(lasma_param vdda)
  vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  for attempt in 1 2 3; do
    [ "$attempt" -le 2 ] || lasma_fail "the lock point moved off the probed fine code twice"
    lasma_log "probe run of the loop deck at codes $coarse $middle $fine, held"
    write_preset
    loop_deck "$WORK/probe.sp" "$probe_ref" 4.9e-9
    lasma_spice "$WORK/probe.sp" "$WORK/probe_wave.txt" 4.9e-9
    check_cosim "$WORK/probe.log"
    probe_hz=$("$MEAS" freq --wave "$WORK/probe_wave.txt" --signal 'v(clk0)' --vth "$vth" --from 1.5e-9 --to 4.9e-9 \
      | awk '$1 == "freq_hz" { print $3 }')
    [ -n "$probe_hz" ] || lasma_fail "no DCO frequency in the probe run"
    placed=$(lock_point "$fine" "$probe_hz" "lock_probe_$attempt") || exit 1
    lasma_log "DCO at fine $fine in the loop deck: $probe_hz Hz, lock point $placed (fine, 1/4096)"
    probed_fine=$fine
    read -r fine fraction_lsb <<<"$placed"
    [ "$fine" != "$probed_fine" ] || break
  done
  write_preset
  "$MEAS" edges --wave "$WORK/probe_wave.txt" --signal 'v(fb_clk)' --vth "$vth" >"$WORK/probe_fb.txt" \
    || lasma_fail "no feedback edge in the probe run"
  "$MEAS" edges --wave "$WORK/probe_wave.txt" --signal 'v(ref_clk)' --vth "$vth" >"$WORK/probe_ref.txt" \
    || lasma_fail "no reference edge in the probe run"

  ref_delay=$(awk -v probe="$probe_ref" -v lock="$lock_offset_ps" -v step="$step_ps" -v period="$period_ps" '
    NR == FNR { if (!fb && $1 > 1.5e-9) fb = $1; next }
    FNR == 1 { refclk = $1 }
    END {
      if (!fb || !refclk) exit 1
      target = fb - (lock + step) * 1e-12
      delay = probe + target - refclk
      while (delay < 0.5e-9) delay += period * 1e-12
      while (delay >= 0.5e-9 + period * 1e-12) delay -= period * 1e-12
      printf "%.6e\n", delay
    }' "$WORK/probe_fb.txt" "$WORK/probe_ref.txt") || lasma_fail "could not place the reference edge"
}
