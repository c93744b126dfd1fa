#!/usr/bin/env bash
# LASMA closed loop on transistors
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder).
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup

n=12
fref=250e6
period_ps=4000
step_codes=2
cycles=11
tmax=1e-12
cosim=$ROOT/build/cosim/lasma_logic_cosim.inc
[ -e "$cosim" ] || lasma_fail "missing $cosim (run make tools first)"

# Find the codes for 3.0 GHz
lasma_log "block benches at ${SIGNOFF_CORNER:-this corner}"
bash "$ROOT/benches/lib/dco_search.sh" 3.0e9 "$WORK/codes.txt" "$tmax"
coarse=$(lasma_get "$WORK/codes.txt" coarse)
middle=$(lasma_get "$WORK/codes.txt" middle)
fine=$(lasma_get "$WORK/codes.txt" fine)

# Measure the TDC taps and lock offset
LASMA_TDC_PART=taps bash "$ROOT/benches/tdc.sh" | sed 's/^tdc\.//' >"$WORK/tdc.txt"
tap_ps=$(lasma_get "$WORK/tdc.txt" tap_ps)
lock_offset_ps=$(lasma_get "$WORK/tdc.txt" lock_offset_ps)

# Normalise the filter gains
read -r kp ki <<<"$(lasma_gains "$WORK/codes.txt" "$tap_ps" "$period_ps")"
lasma_log "plant gain normalised: kp $kp ki $ki"

# Write the presets
cat >"$WORK/lasma_preset.txt" <<PRESET
coarse $coarse
middle $middle
fine $fine
fraction 0
n $n
kp $kp
ki $ki
fb_start_ps 0
PRESET

# Write the loop deck
# usage: loop_deck NAME REF_DELAY_S STOP_S
loop_deck() {
  cat >"$WORK/$1.sp" <<DECK
* LASMA closed loop on transistors
.include $HEADER
.include $NETLIST
.include $ROOT/spice/lasma_dco_banks.inc
.include $ROOT/spice/lasma_top.sp
.include $cosim
.option abstol=1e-10 method=trap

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

.control
set wr_singlescale
set wr_vecnames
tran 1p $3 0 $tmax uic
let idda = -i(vdda_src)
let idd = -i(vdd_src)
wrdata $1_wave.txt v(ref_clk) v(fb_clk) v(clk0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) idda idd
.endc
.end
DECK
}

# Check the co-simulation's start
check_cosim() {
  grep -q 'LASMA_COSIM_READY' "$WORK/$1.log" || lasma_fail "the logic did not start in $1; log in $WORK/$1.log"
  if grep -q 'LASMA_COSIM_ERROR' "$WORK/$1.log"; then
    grep 'LASMA_COSIM_ERROR' "$WORK/$1.log" >&2
    lasma_fail "the logic reported an error in $1"
  fi
}

# Find the feedback edges with codes held
# The logic first acts on the second reference edge, so edges before it are those of the preset codes.
probe_ref=1.0e-9
loop_deck probe "$probe_ref" 4.9e-9
lasma_spice "$WORK/probe.sp" "$WORK/probe_wave.txt" 4.9e-9
check_cosim probe
vdd=$(lasma_param vdd)
vdda=$(lasma_param vdda)
vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
"$MEAS" edges --wave "$WORK/probe_wave.txt" --signal 'v(fb_clk)' --vth "$vth" >"$WORK/probe_fb.txt" \
  || lasma_fail "no feedback edge in the probe run"
"$MEAS" edges --wave "$WORK/probe_wave.txt" --signal 'v(ref_clk)' --vth "$vth" >"$WORK/probe_ref.txt" \
  || lasma_fail "no reference edge in the probe run"

# Place the reference for a late step of two codes
# The reference edge is moved so that ref_clk leads the first settled feedback edge by the lock offset less the step.
ref_delay=$(awk -v probe="$probe_ref" -v lock="$lock_offset_ps" -v tap="$tap_ps" -v step="$step_codes" -v period="$period_ps" '
  NR == FNR { if (!fb && $1 > 1.5e-9) fb = $1; next }
  FNR == 1 { refclk = $1 }
  END {
    if (!fb || !refclk) exit 1
    target = fb - (lock + step * tap) * 1e-12
    delay = probe + target - refclk
    while (delay < 0.5e-9) delay += period * 1e-12
    while (delay >= 0.5e-9 + period * 1e-12) delay -= period * 1e-12
    printf "%.6e\n", delay
  }' "$WORK/probe_fb.txt" "$WORK/probe_ref.txt") || lasma_fail "could not place the reference edge"
stop=$(awk -v d="$ref_delay" -v c="$cycles" -v p="$period_ps" 'BEGIN { printf "%.6e\n", d + (c + 0.6) * p * 1e-12 }')
lasma_log "reference delay $ref_delay s, run to $stop s"

# Run the loop
loop_deck loop "$ref_delay" "$stop"
lasma_spice "$WORK/loop.sp" "$WORK/loop_wave.txt" "$stop"
check_cosim loop
wave=$WORK/loop_wave.txt
"$MEAS" lock --wave "$wave" --dco 'v(clk0)' --ref 'v(ref_clk)' --fb 'v(fb_clk)' \
  --q 'v(q0),v(q1),v(q2),v(q3),v(q4),v(q5),v(q6),v(q7)' --vth "$vth" --n "$n" --step-sign +1 >"$WORK/lock.txt"
"$MEAS" spur --wave "$wave" --signal 'v(clk0)' --vth "$vth" --fref "$fref" --cycles 8 >"$WORK/spur.txt"
"$MEAS" power --wave "$wave" --supply "idda:$vdda" --supply "idd:$vdd" --from "$ref_delay" --to "$stop" >"$WORK/power.txt"

# Print the figures
cat "$WORK/lock.txt" >&2
echo "locked = $(lasma_get "$WORK/lock.txt" locked)"
echo "spur_dbc = $(lasma_get "$WORK/spur.txt" spur_dbc)"
echo "power_mw = $(lasma_get "$WORK/power.txt" power_mw)"
echo "cpu_s = $(lasma_cpu_total)"
echo "tap_ps = $tap_ps"
