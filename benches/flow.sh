#!/usr/bin/env bash
# Stock flow bench of the logic
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-${LASMA_FLOW_DIR:-$root/build/flow}}
# shellcheck source=benches/lib/common.sh
source "$root/benches/lib/common.sh"
mkdir -p "$WORK" || lasma_fail "cannot make $WORK"
WORK=$(cd "$WORK" && pwd)
results=$WORK/results/asap7/lasma_logic/base
logs=$WORK/logs/asap7/lasma_logic/base

# Run the flow afresh
# Under signoff every run gets one thread, but the flow is the sign-off's longest run and the faults' reruns wait for
# it, so it takes every core unless LASMA_JOBS sets fewer, as it does when make runs it alone: its figures are the
# same on 1, 2 and 8 threads, and 8 take it from 33 minutes to 10 (doc/cpu.md).
rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects"
cores=$(lasma_cores)
threads=$(LASMA_JOBS=${LASMA_JOBS:-$cores} lasma_jobs "$cores") || exit 1
OMP_NUM_THREADS=$threads bash "$root/flow/run_flow.sh" "$WORK" || lasma_fail "the flow failed; log in $WORK/flow.log"
for needed in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$needed" ] || lasma_fail "the flow wrote no $needed"
done

# Time the routed design at each corner with that corner's Liberty alone
# A session with several corners mixes their clock latencies, so every corner gets one of its own.
platform=$FLOW_HOME/platforms/asap7/lib/NLDM
for corner in slow fast typical; do
  case $corner in
    slow) tag=SS ;;
    fast) tag=FF ;;
    typical) tag=TT ;;
  esac
  libs=$(ls "$platform"/asap7sc7p5t_{AO,INVBUF,OA,SIMPLE}_RVT_${tag}_nldm_2*.lib.gz "$platform"/asap7sc7p5t_SEQ_RVT_${tag}_nldm_220123.lib) \
    || lasma_fail "no $tag Liberty in $platform"
  lasma_log "timing the routed logic at the $corner corner"
  LASMA_RESULTS=$results LASMA_SDC=$root/flow/lasma_logic.sdc LASMA_CORNER=$corner LASMA_LIBS=$libs \
    LASMA_REPORT=$WORK/timing_$corner.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_timing.tcl" >"$WORK/timing_$corner.log" 2>&1 \
    || lasma_fail "timing at the $corner corner failed; log in $WORK/timing_$corner.log"
done

# Read the figures
python3 "$root/tools/flow/flow_report.py" --route-log "$logs/5_2_route.log" --slow "$WORK/timing_slow.rpt" \
  --fast "$WORK/timing_fast.rpt" --typical "$WORK/timing_typical.rpt" >"$WORK/figures.txt" \
  || lasma_fail "the flow's reports could not be read; reports in $WORK"
cat "$WORK/figures.txt"
lasma_cpu_figures
