#!/usr/bin/env bash
# Logic and co-simulation suite
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
cases=$root/tests/cases/rtl
work=${RTL_RUN_DIR:-$(mktemp -d -t lasma_rtl.XXXXXX)}
kit=${PDK_ROOT:-/opt/pdk}/asap7
failed=0

progress() { echo "suite_rtl: $*" >&2; }
pass() { echo "PASS $1"; }
fail() {
    echo "FAIL $1"
    progress "$1: $2"
    failed=1
}

# check tools
for tool in iverilog vvp yosys ngspice make awk; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        fail tools "$tool is not on PATH"
        exit 1
    fi
done
for file in "$kit/models/ngspice/7nm_TT.pm" "$kit/models/osdi/bsimcmg.osdi" "$kit/netlist/asap7sc7p5t_28_R.sp"; do
    if [ ! -e "$file" ]; then
        fail tools "missing $file"
        exit 1
    fi
done

# build everything
progress "building testbench, gain tool, co-simulation models and lasma_meas (run folder $work)"
mkdir -p "$work"
if ! make -s rtl-tb pi-gains cosim meas >"$work/make.log" 2>&1; then
    cat "$work/make.log" >&2
    fail build "make rtl-tb pi-gains cosim meas failed"
    exit 1
fi
pass build

# check the gain analysis
progress "checking the discrete-time gain analysis"
gains_out=$work/gains.txt
if ! build/bin/pi_gains --self-test >"$work/gains_test.txt" 2>"$work/gains_test.err"; then
    cat "$work/gains_test.err" >&2
fi
for name in gains_crossover_bandwidth gains_crossover_peaking gains_sized_bandwidth gains_sized_peaking \
            gains_error_units gains_sign_detector gains_sweep; do
    if grep -qx "PASS $name" "$work/gains_test.txt"; then
        pass "$name"
    else
        fail "$name" "pi_gains --self-test printed no PASS line"
    fi
done
if build/bin/pi_gains >"$gains_out" 2>&1; then
    mismatch=""
    for name in kp ki kp_small ki_small; do
        upper=$(echo "$name" | tr a-z A-Z)
        tool=$(awk -v key="${name}_register" '$1 == key { print $2 }' "$gains_out")
        rtl=$(sed -n "s/.*${upper}_DEFAULT *= 16'd\([0-9]*\);.*/\1/p" rtl/lasma_regs.sv)
        if [ -z "$tool" ] || [ -z "$rtl" ] || [ "$tool" != "$rtl" ]; then
            mismatch="$mismatch $upper tool '$tool' RTL '$rtl'"
        fi
    done
    if [ -z "$mismatch" ]; then
        pass gains_register_defaults
    else
        fail gains_register_defaults "reset values differ:$mismatch"
    fi
else
    fail gains_register_defaults "pi_gains failed"
fi

# run testbench cases
tb_cases="decode_table decode_sweep pi_response lock_step_late lock_step_early lock_saturated_late
          lock_saturated_early lock_saturated_far lock_frequency_offset reset registers
          lock_tt_n10 lock_tt_n11 lock_tt_n12 lock_tt_n13 lock_tt_n14
          lock_ss_n10 lock_ss_n11 lock_ss_n12 lock_ss_n13 lock_ss_n14
          lock_ff_n10 lock_ff_n11 lock_ff_n12 lock_ff_n13 lock_ff_n14
          coarse_early coarse_full_window coarse_last_short
          calibration_fails middle_retry middle_fails middle_hold_again middle_retry_code
          reference_lost lock_lost change_n drift refine"
progress "testbench cases, side by side"
# shellcheck disable=SC2086
bash tb/run_cases.sh icarus "$work" tb_ $tb_cases
for name in $tb_cases; do
    log=$work/tb_$name.log
    status=$(cat "$work/tb_$name.status" 2>/dev/null || echo missing)
    grep '^CASE \|^CHECK ' "$log" >&2
    if [ "$status" != 0 ]; then
        fail "tb_$name" "vvp exited with $status"
    elif grep -q "^RESULT $name checks [1-9][0-9]* failures 0$" "$log"; then
        pass "tb_$name"
    else
        fail "tb_$name" "$(grep '^RESULT' "$log" || echo 'no RESULT line')"
    fi
done

progress "synthesising lasma_logic in yosys"
synth_log=$work/synth.log
if yosys -q -l "$synth_log" -p "read_slang rtl/*.sv; synth -top lasma_logic; check -assert; stat" >/dev/null 2>&1; then
    if grep -Eq '^ +[0-9]+ +\$_?(DLATCH|dlatch)' "$synth_log"; then
        fail synth "latches in the netlist"
    elif ! grep -Eq '^ +[0-9]+ +\$_DFF' "$synth_log"; then
        fail synth "no flip-flops in the statistics"
    else
        pass synth
    fi
else
    tail -n 20 "$synth_log" >&2
    fail synth "yosys failed"
fi

# prepare ngspice folders
# The kit cells are copied with devices renamed to N and without W, as the
# OSDI BSIM-CMG model takes neither an M name nor a width.
spice_folder() {
    local folder=$1
    rm -rf "$folder"
    mkdir -p "$folder"
    cat >"$folder/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $kit/models/osdi/bsimcmg.osdi
INIT
    cat >"$folder/header.sp" <<HEADER
.include $kit/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 vdda=0.70 cscale=1.0 wscale=1.0
HEADER
    cp "$work/cells.sp" "$folder/cells.sp"
}

sed -e 's/^M/NM/' -e '/^NM/s/ W=[^ ]*//' "$kit/netlist/asap7sc7p5t_28_R.sp" \
    | awk '/^\.subckt (PM_)?BUFx2_ASAP7_75t_R[ %]/ { keep = 1 } keep { print } /^\.ends/ { keep = 0 }' >"$work/cells.sp"
if ! grep -q '^\.subckt BUFx2_ASAP7_75t_R ' "$work/cells.sp"; then
    fail cosim_cells "BUFx2_ASAP7_75t_R not found in the kit netlist"
    exit 1
fi

# run DECK in FOLDER, status in $status
run_spice() {
    local folder=$1 deck=$2
    (cd "$folder" && ngspice -b "$deck" >run.log 2>&1)
    status=$?
}

# check that WAVE reached STOP seconds
reached_end() {
    awk -v stop="$2" '{ last = $1 } END { exit !(NR > 0 && last >= stop * 0.999) }' "$1" 2>/dev/null
}

# run the logic co-simulation
progress "ngspice: lasma_logic_cosim with ideal clocks"
folder=$work/cosim_logic
spice_folder "$folder"
cp build/cosim/lasma_logic_cosim.inc "$cases/cosim_logic.cir" "$folder/"
cp "$cases/cosim_logic_preset.txt" "$folder/lasma_preset.txt"
run_spice "$folder" cosim_logic.cir
wave=$folder/cosim_logic.txt
if [ $status -ne 0 ] || grep -q 'Timestep too small\|aborted\|LASMA_COSIM_ERROR' "$folder/run.log"; then
    fail cosim_logic "ngspice failed (status $status); log in $folder/run.log"
elif ! grep -q '^LASMA_COSIM_READY: lasma_logic_cosim' "$folder/run.log"; then
    fail cosim_logic "no LASMA_COSIM_READY line"
elif ! reached_end "$wave" 190e-9; then
    fail cosim_logic "run stopped before 190 ns"
else
    # Columns come in pairs: time, then ref_clk, c0..c5, m0..m5, f0..f5, s0..s2, lock.
    report=$(awk -v half=0.35 '
        function code(first, count,   i, value) {
            value = 0
            for (i = 0; i < count; i++) if (row[first + i] > half) value += 2 ^ i
            return value
        }
        BEGIN {
            n = split("0.5 5.3 9.3 13.3 17.3 21.3 25.3 29.3 33.3 37.3 41.3 45.3 172.5 174.5 189.0", times, " ")
            split("32 32 32 32 32 32 29 31 31 31 40 32 32 32 32", fines, " ")
            split("0 0 0 0 0 0 0 0 0 0 0 0 0 1 1", locks, " ")
            k = 1
        }
        k <= n && $1 >= times[k] * 1e-9 {
            for (i = 1; i <= 23; i++) row[i] = $(2 * i)
            c = code(2, 6); m = code(8, 6); f = code(14, 6); s = code(20, 3); l = (row[23] > half)
            if (c != 21 || m != 40 || s != 3 || f != fines[k] || l != locks[k])
                printf "at %s ns coarse %d middle %d fine %d select %d lock %d, expected 21 40 %d 3 %d\n", times[k], c, m, f, s, l, fines[k], locks[k]
            k++
        }
        END { if (k <= n) print "waveform ended before " times[k] " ns" }
    ' "$wave")
    if [ -z "$report" ]; then
        pass cosim_logic
    else
        fail cosim_logic "$report"
    fi
fi
if [ -s "$folder/lasma_logic_log.txt" ] && awk 'NR > 1 && NF != 12 { bad = 1 } END { exit bad || NR < 40 }' "$folder/lasma_logic_log.txt"; then
    pass cosim_logic_log
else
    fail cosim_logic_log "lasma_logic_log.txt missing, short or garbled"
fi

# refuse bad input files
refused_case() {
    local name=$1 include=$2 deck=$3 preset=$4 fit=$5 expect=$6 ready=$7
    progress "ngspice: $name must be refused"
    folder=$work/$name
    spice_folder "$folder"
    cp "build/cosim/$include" "$folder/"
    sed 's/^tran 10p .*/tran 10p 2n/' "$cases/$deck" >"$folder/$deck"
    [ -n "$preset" ] && cp "$cases/$preset" "$folder/lasma_preset.txt"
    [ -n "$fit" ] && cp "$cases/$fit" "$folder/lasma_fit.txt"
    run_spice "$folder" "$deck"
    if grep -q "^LASMA_COSIM_ERROR: .*$expect" "$folder/run.log" && ! grep -q "^LASMA_COSIM_READY: $ready" "$folder/run.log"; then
        pass "$name"
    else
        fail "$name" "expected an error naming '$expect' and no ready line; log in $folder/run.log"
    fi
}

logic_ready="lasma_logic_cosim"
settle_ready="lasma_settle_cosim DCO"
refused_case cosim_preset_missing lasma_logic_cosim.inc cosim_logic.cir "" "" "cannot open lasma_preset.txt" "$logic_ready"
refused_case cosim_preset_range lasma_logic_cosim.inc cosim_logic.cir preset_fine_range.txt "" "fine = 64 is outside" "$logic_ready"
refused_case cosim_preset_unknown_key lasma_logic_cosim.inc cosim_logic.cir preset_unknown_key.txt "" "unknown key 'midle'" "$logic_ready"
refused_case cosim_preset_no_key lasma_logic_cosim.inc cosim_logic.cir preset_no_kp.txt "" "has no kp" "$logic_ready"
refused_case cosim_preset_garbled lasma_logic_cosim.inc cosim_logic.cir preset_garbled.txt "" "'0.9x' is not a number" "$logic_ready"
refused_case cosim_settle_no_start lasma_settle_cosim.inc cosim_settle.cir cosim_logic_preset.txt cosim_settle_fit.txt "has no fb_start_ps" "$settle_ready"
refused_case cosim_fit_missing lasma_settle_cosim.inc cosim_settle.cir cosim_settle_preset.txt "" "cannot open lasma_fit.txt" "$settle_ready"
refused_case cosim_fit_sign lasma_settle_cosim.inc cosim_settle.cir cosim_settle_preset.txt fit_positive_slope.txt "hz_per_fine = 300e3 is outside" "$settle_ready"
refused_case cosim_preset_repeated lasma_logic_cosim.inc cosim_logic.cir preset_repeated_key.txt "" "lasma_preset.txt line 7: n given twice" "$logic_ready"
refused_case cosim_preset_dither lasma_logic_cosim.inc cosim_logic.cir preset_dither_range.txt "" "dither = 2 is outside" "$logic_ready"
refused_case cosim_preset_whole lasma_logic_cosim.inc cosim_logic.cir preset_fractional_n.txt "" "lasma_preset.txt line 6: n = 11.5 is not a whole number" "$logic_ready"
refused_case cosim_preset_two_values lasma_logic_cosim.inc cosim_logic.cir preset_two_values.txt "" "lasma_preset.txt line 7: expected 'key value'" "$logic_ready"
refused_case cosim_fit_unknown_key lasma_settle_cosim.inc cosim_settle.cir cosim_settle_preset.txt fit_unknown_key.txt "lasma_fit.txt line 8: unknown key 'hz_per_fin'" "$settle_ready"
refused_case cosim_fit_repeated lasma_settle_cosim.inc cosim_settle.cir cosim_settle_preset.txt fit_repeated_key.txt "lasma_fit.txt line 13: t_code_ps given twice" "$settle_ready"
refused_case cosim_fit_garbled lasma_settle_cosim.inc cosim_settle.cir cosim_settle_preset.txt fit_garbled.txt "f_hz value '3.0e9Hz' is not a number" "$settle_ready"
refused_case cosim_fit_no_key lasma_settle_cosim.inc cosim_settle.cir cosim_settle_preset.txt fit_no_bridge.txt "lasma_fit.txt has no t_bridge_ps" "$settle_ready"
refused_case cosim_fit_bridge lasma_settle_cosim.inc cosim_settle.cir cosim_settle_preset.txt fit_bridge_late.txt "t_fb_offset_ps 150 must exceed t_bridge_ps 160" "$settle_ready"

# run the settling co-simulation
progress "ngspice: lasma_settle_cosim with an ideal reference"
folder=$work/cosim_settle
spice_folder "$folder"
cp build/cosim/lasma_settle_cosim.inc "$cases/cosim_settle.cir" "$folder/"
cp "$cases/cosim_settle_preset.txt" "$folder/lasma_preset.txt"
cp "$cases/cosim_settle_fit.txt" "$folder/lasma_fit.txt"
run_spice "$folder" cosim_settle.cir
wave=$folder/cosim_settle.txt
if [ $status -ne 0 ] || grep -q 'Timestep too small\|aborted\|LASMA_COSIM_ERROR' "$folder/run.log"; then
    fail cosim_settle "ngspice failed (status $status); log in $folder/run.log"
elif [ "$(grep -c '^LASMA_COSIM_READY: lasma_settle_cosim' "$folder/run.log")" -ne 2 ]; then
    fail cosim_settle "expected two LASMA_COSIM_READY lines"
elif ! reached_end "$wave" 90e-9; then
    fail cosim_settle "run stopped before 90 ns"
else
    # Edges of fb_clk at half supply, from columns time, ref_clk, time, fb_clk.
    report=$(awk -v half=0.35 '
        NR > 1 && previous < half && $4 >= half { edges[++n] = (before + ($1 - before) * (half - previous) / ($4 - previous)) * 1e12 }
        { previous = $4; before = $1 }
        END {
            if (n < 20) { print "only " n " fb_clk edges"; exit }
            if (edges[1] < 5034 || edges[1] > 5038) printf "first edge at %.2f ps, expected 5036 +- 2\n", edges[1]
            for (i = 2; i <= 11; i++) {
                period = edges[i] - edges[i - 1]
                if (period < 3999.9 || period > 4000.1) printf "period %d is %.3f ps before the late words, expected 4000\n", i - 1, period
            }
            shortest = 1e9
            for (i = 12; i <= 14; i++) if (edges[i] - edges[i - 1] < shortest) shortest = edges[i] - edges[i - 1]
            if (shortest > 3998.5) printf "late words left the period at %.3f ps, expected under 3998.5\n", shortest
            for (i = 17; i <= n; i++) {
                period = edges[i] - edges[i - 1]
                if (period < 3999.5 || period > 3999.7) printf "period %d is %.3f ps after the late words, expected 3999.6 at fine 31\n", i - 1, period
            }
        }
    ' "$wave")
    if [ -z "$report" ]; then
        pass cosim_settle
    else
        fail cosim_settle "$report"
    fi
fi
if [ -s "$folder/lasma_settle_log.txt" ] && awk 'NR > 1 && NF != 8 { bad = 1 } END { exit bad || NR < 20 }' "$folder/lasma_settle_log.txt"; then
    pass cosim_settle_log
else
    fail cosim_settle_log "lasma_settle_log.txt missing, short or garbled"
fi

# run the settling co-simulation with the feedback edge drifting across the reference edge
# The logic must see every reference edge, so its log holds all 40 cycles and lock rises on the 32nd qualifying one.
progress "ngspice: lasma_settle_cosim with the feedback edge across the reference edge"
folder=$work/cosim_crossing
spice_folder "$folder"
cp build/cosim/lasma_settle_cosim.inc "$cases/cosim_crossing.cir" "$folder/"
cp "$cases/cosim_crossing_preset.txt" "$folder/lasma_preset.txt"
cp "$cases/cosim_crossing_fit.txt" "$folder/lasma_fit.txt"
run_spice "$folder" cosim_crossing.cir
if [ $status -ne 0 ] || grep -q 'Timestep too small\|aborted\|LASMA_COSIM_ERROR' "$folder/run.log"; then
    fail cosim_crossing "ngspice failed (status $status); log in $folder/run.log"
elif ! reached_end "$folder/cosim_crossing.txt" 161.5e-9; then
    fail cosim_crossing "run stopped before 161.5 ns"
elif ! report=$(build/bin/lasma_meas locklog --log "$folder/lasma_logic_log.txt" --start-ps 1000 --period-ps 4000 \
    --cycles 40 --window 5 2>&1); then
    fail cosim_crossing "$report"
elif ! awk '$1 == "lock_rise_cycle" && $3 == 35 { rise = 1 } $1 == "lock_rises" && $3 == 1 { once = 1 }
    END { exit !(rise && once) }' <<<"$report"; then
    fail cosim_crossing "lock did not rise once at cycle 35: $(tr '\n' ' ' <<<"$report")"
else
    pass cosim_crossing
fi

[ $failed -eq 0 ]
