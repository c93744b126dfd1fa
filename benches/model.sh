#!/usr/bin/env bash
# LASMA model bench: block runs, fit file and the model's figures
# Outside signoff, set LASMA_HEADER and LASMA_NETLIST (LASMA_WORK optional, else a temporary folder); the netlist
# must hold all six blocks and the kit cells they use. Given parts (law refrx ring flips edges fit model), it runs
# those alone in the same run folder, each reading what the parts before it left there. With LASMA_NOISELESS=1 (the
# loop bench's comparison) the ring run has no kicks, the noise runs are left out, and the fit has no noise keys,
# which only the model's step response accepts.
set -euo pipefail
source "$(dirname "$0")/lib/common.sh"
lasma_setup
export LASMA_WORK=$WORK

# Corner
vdd=$(lasma_param vdd)
vdda=$(lasma_param vdda)
cscale=$(lasma_param cscale)
wscale=$(lasma_param wscale)
process=${SIGNOFF_PROCESS:-$(grep -oiE '7nm_(tt|ss|ff)' "$HEADER" | head -n 1 | cut -c5-)}
corner=${SIGNOFF_CORNER:-${LASMA_CORNER:-$(echo "$process" | tr '[:upper:]' '[:lower:]')}}
temp=${SIGNOFF_TEMP:-$(awk 'tolower($1) == ".temp" { t = $2 } END { print t }' "$HEADER")}
[ -n "$temp" ] || lasma_fail "no .temp in $HEADER"
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
half_ring=$(awk -v v="$vdda" 'BEGIN { printf "%.6g", v / 2 }')
target_hz=3.0e9
noiseless=${LASMA_NOISELESS:-0}
kicks=48
[ "$noiseless" = 0 ] || kicks=0
kick_charge=1e-15
kick_sigma=2e-12
bias_points=64
ring_nodes="p0 p45 p90 p135 p180 p225 p270 p315"
node_batch=8
lasma_log "corner $corner, vdd $vdd V, vdda $vdda V, cscale $cscale, $temp C"

# Fill a deck template's placeholders from NAME=VALUE pairs; a value of @FILE:path is that file's lines
# usage: fill TEMPLATE OUT NAME=VALUE...
fill() {
  local template=$1 out=$2
  shift 2
  awk -v pairs="$(printf '%s\n' "$@")" '
    BEGIN {
      n = split(pairs, list, "\n")
      for (i = 1; i <= n; i++) { eq = index(list[i], "="); key[i] = "@" substr(list[i], 1, eq - 1) "@"; value[i] = substr(list[i], eq + 1) }
    }
    {
      for (i = 1; i <= n; i++) {
        if (index($0, key[i]) == 0) continue
        if (value[i] ~ /^@FILE:/ && $0 == key[i]) {
          file = substr(value[i], 7)
          while ((getline line < file) > 0) print line
          close(file)
          next
        }
        gsub(key[i], value[i])
      }
      print
    }' "$ROOT/benches/$template" >"$out"
}

# Run a deck that echoes a marker at its end, and check that it got there
# usage: run_marked DECK MARKER
run_marked() {
  local deck=$1 marker=$2 log
  log=${deck%.sp}.log
  lasma_log "ngspice $(basename "$deck")"
  lasma_ngspice "$deck"
  if grep -qiE '^error|fatal|simulation\(s\) aborted|timestep too small|out of interval|no such vector' "$log"; then
    grep -m 5 -iE 'error|abort|timestep|interval|no such' "$log" >&2 || true
    lasma_fail "ngspice failed on $(basename "$deck"); log in $log"
  fi
  grep -q "^$marker" "$log" || lasma_fail "ngspice did not reach the end of $(basename "$deck"); log in $log"
}

# Print one figure of a lasma_meas command, or fail
# usage: measure KEY SUBCOMMAND OPTION...
measure() {
  local key=$1 out
  shift
  out=$("$MEAS" "$@") || lasma_fail "lasma_meas $1 failed"
  echo "$out" | awk -v k="$key" '$1 == k && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' \
    || lasma_fail "lasma_meas $1 printed no $key"
}

# Log the lines of result files on stderr
# Each line carries the bench's prefix, so that no part's figure is read as one of the bench's own (jitter_ps).
show() {
  sed "s/^/[$(basename "$0" .sh)] /" "$@" >&2
}

# Read the first of several keys present in a 'key = value' file
first_key() {
  local file=$1 key
  shift
  for key in "$@"; do
    if awk -v k="$key" '$1 == k && $2 == "=" { found = 1 } END { exit !found }' "$file"; then
      lasma_get "$file" "$key"
      return
    fi
  done
  lasma_fail "none of $* in $file"
}

# Run a sub-bench in its own folder of the run folder
# usage: sub_bench NAME SCRIPT ARG...; leaves NAME/out.txt
sub_bench() {
  local name=$1 script=$2
  shift 2
  mkdir -p "$WORK/$name"
  SIGNOFF_DIR=$WORK/$name LASMA_WORK=$WORK/$name LASMA_CORNER=$corner bash "$ROOT/benches/$script" "$@" \
    >"$WORK/$name/out.txt" || lasma_fail "$script failed; its run folder is $WORK/$name"
}

# DCO law over the coarse range, and the codes for the noise runs
law_part() {
  bash "$ROOT/benches/lib/dco_law.sh" fit "$WORK/law.txt"
  bash "$ROOT/benches/lib/dco_law.sh" codes "$WORK/law.txt" "$target_hz" >"$WORK/noise_codes.txt"
  lasma_log "law codes for $target_hz Hz: $(tr '\n' ' ' <"$WORK/noise_codes.txt")"
}

# TDC flip points with the receiver and the retiming flop driving the TDC, p45 replayed from the ring run
flips_part() {
  sub_bench flips flips.sh "$WORK/model_ring.wave" "$(lasma_get "$WORK/noise_codes.txt" freq_hz)"
  [ "$(awk 'NF == 2 && $1 ~ /^[0-7]$/' "$WORK/flips/tdc_flips.txt" | wc -l)" -eq 8 ] \
    || lasma_fail "no eight flip points in $WORK/flips/tdc_flips.txt"
}

# Receiver delay and duty cycle
refrx_part() {
  sub_bench refrx blocks.sh refrx
}

# Ring at the noise codes: kicks for the ISF, bias points, p0 to p45, code step; then the node noise
ring_part() {
  local coarse middle fine law_hz period step first spacing last toggle back stop flipped
  coarse=$(lasma_get "$WORK/noise_codes.txt" coarse)
  middle=$(lasma_get "$WORK/noise_codes.txt" middle)
  fine=$(lasma_get "$WORK/noise_codes.txt" fine)
  law_hz=$(lasma_get "$WORK/noise_codes.txt" freq_hz)
  flipped=$((fine ^ 63))

  # Lay out the run in cycles of the law's period
  # Kicks come every half cycle and a little more, so their phases step through the cycle about 1.5 times
  # whatever the law's error. The fine code then steps to its complement and back, every bit both ways.
  read -r period step first spacing last toggle back stop <<<"$(awk -v f="$law_hz" -v k="$kicks" 'BEGIN {
      t = 1 / f; spacing = k > 0 ? (0.5 + 1.5 / k) * t : 0; first = 6 * t; last = k > 0 ? first + (k - 1) * spacing : first
      toggle = last + 1.2 * t; back = toggle + 1.5 * t
      printf "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n", t, t / 200, first, spacing, last, toggle, back, back + 1.5 * t
    }')"
  awk -v first="$first" -v spacing="$spacing" -v k="$kicks" -v q="$kick_charge" -v s="$kick_sigma" 'BEGIN {
      for (i = 0; i < k; i++) { t = first + i * spacing; printf "%.9e %.9e %g\n", t - 3 * s, t + 3 * s, q }
    }' >"$WORK/ring_kicks.txt"
  awk -v s="$kick_sigma" '{
      printf "Bkick%d 0 p0 I = %.6e * exp(-0.5 * ((time - %.9e) / %.3e) * ((time - %.9e) / %.3e))\n", NR, $3 / (s * sqrt(2 * atan2(0, -1))), ($1 + $2) / 2, s, ($1 + $2) / 2, s
    }' "$WORK/ring_kicks.txt" >"$WORK/ring_kick_sources.txt"

  # Hold coarse and middle, and drive the fine bits as the logic's drivers do
  awk -v c="$coarse" -v m="$middle" -v f="$fine" -v g="$flipped" -v v="$vdda" -v t1="$toggle" -v t2="$back" 'BEGIN {
      for (b = 0; b < 6; b++) {
        printf "Vc%d c%d 0 %g\n", b, b, int(c / 2 ^ b) % 2 * v
        printf "Vm%d m%d 0 %g\n", b, b, int(m / 2 ^ b) % 2 * v
        a = int(f / 2 ^ b) % 2 * v; z = int(g / 2 ^ b) % 2 * v
        printf "Vf%d f%d 0 PWL(0 %g %.6e %g %.6e %g %.6e %g %.6e %g)\n", b, b, a, t1, a, t1 + 18e-12, z, t2, z, t2 + 18e-12, a
      }
    }' >"$WORK/ring_codes.txt"
  fill model_isf.sp "$WORK/model_ring.sp" HEADER="$HEADER" NETLIST="$NETLIST" BANKS="$ROOT/spice/lasma_dco_banks.inc" \
    CODES="@FILE:$WORK/ring_codes.txt" KICKS="@FILE:$WORK/ring_kick_sources.txt" STEP="$step" STOP="$stop" \
    WAVE="$WORK/model_ring.wave"
  lasma_log "ring at codes $coarse $middle $fine, $kicks kicks of $kick_charge C, ${stop}s at ${step}s"
  lasma_spice "$WORK/model_ring.sp" "$WORK/model_ring.wave" "$stop"

  # Read the ISF from the edge train of the four phase pairs
  if [ "$noiseless" = 0 ]; then
    "$MEAS" isf --wave "$WORK/model_ring.wave" --signal probe0,probe45,probe90,probe135 --vth 0 \
      --kicks "$WORK/ring_kicks.txt" --out "$WORK/ring_isf.txt" --settle 0.3 \
      --from "$(awk -v t="$period" 'BEGIN { print 2.5 * t }')" --to "$toggle" >"$WORK/ring_isf_figures.txt" \
      || lasma_fail "no ISF from $WORK/model_ring.wave"
  fi

  # Take p0 to p45, the retiming clock's edge, before the kicks
  measure delay_s delay --wave "$WORK/model_ring.wave" --from-signal 'v(p0)' --to-signal 'v(p45)' --to-fall \
    --vth "$half_ring" --from "$(awk -v t="$period" 'BEGIN { print 2.5 * t }')" --to "$first" >"$WORK/ring_p0_p45.txt"

  # Take each fine bit's delay from its pin to its switches, both ways
  : >"$WORK/ring_bits.txt"
  for bit in 0 1 2 3 4 5; do
    local args=(--wave "$WORK/model_ring.wave" --from-signal "v(f$bit)" --to-signal "v(xdco.gf$bit)" --vth "$half_ring"
      --from "$(awk -v t="$toggle" 'BEGIN { print t - 5e-12 }')" --to "$stop")
    echo "$bit $(measure delay_s delay "${args[@]}") $(measure delay_s delay "${args[@]}" --from-fall --to-fall)" \
      >>"$WORK/ring_bits.txt"
  done

  [ "$noiseless" = 0 ] || return 0

  # Bias points of every ring node over one cycle before the kicks
  "$MEAS" cycle --wave "$WORK/model_ring.wave" --signal probe0 --vth 0 \
    --columns "$(printf 'v(%s),' $ring_nodes | sed 's/,$//')" --points "$bias_points" --before "$first" \
    >"$WORK/ring_bias.txt" || lasma_fail "no bias points in $WORK/model_ring.wave"
  node_part "$coarse" "$middle" "$fine"
  show "$WORK/ring_isf_figures.txt" "$WORK/ring_noise.txt"
}

# Noise currents into node p0 at the bias points, from the whole DCO with every ring node held
# Each device's parts are summed from the vectors that ngspice writes, and the devices are grouped by their
# first-level instance in the DCO, so the groups follow the netlist as it stands. The devices must sum to ngspice's
# whole output noise.
# usage: node_part COARSE MIDDLE FINE; reads ring_bias.txt and ring_isf*.txt, leaves ring_noise.txt
node_part() {
  local coarse=$1 middle=$2 fine=$3 batch first_point last_point point figures silent harmonic

  # Hold each code pin at its bit of the noise codes
  awk -v c="$coarse" -v m="$middle" -v f="$fine" -v v="$vdda" 'BEGIN {
      for (b = 0; b < 6; b++) {
        printf "Vc%d c%d 0 %g\n", b, b, int(c / 2 ^ b) % 2 * v
        printf "Vm%d m%d 0 %g\n", b, b, int(m / 2 ^ b) % 2 * v
        printf "Vf%d f%d 0 %g\n", b, b, int(f / 2 ^ b) % 2 * v
      }
    }' >"$WORK/node_codes.txt"

  # Run the bias points in decks of eight, each point's plot reduced to its groups as its deck ends
  # A point's raw file holds every part of some 1800 devices, about 4 MB, so it is deleted once it is grouped.
  for ((batch = 0; batch * node_batch < bias_points; batch++)); do
    first_point=$((batch * node_batch))
    last_point=$((first_point + node_batch - 1))
    awk -v nodes="$ring_nodes" -v from="$first_point" -v to="$last_point" '
      BEGIN { count = split(nodes, node, " ") }
      NR - 1 < from || NR - 1 > to { next }
      {
        if (NF != count + 1) { print "error: ring_bias.txt line " NR " has " NF " columns" > "/dev/stderr"; exit 1 }
        for (i = 1; i <= count; i++) printf "alter v%s dc = %s\n", node[i], $(i + 1)
        print "noise v(sense) vp0 dec 5 1k 10t 1"
        print "setplot previous"
        printf "write model_node_%d.raw\n", NR - 1
        print "destroy all"
      }' "$WORK/ring_bias.txt" >"$WORK/node_points_$batch.txt" || lasma_fail "unreadable bias points in $WORK/ring_bias.txt"
    fill model_node_noise.sp "$WORK/model_node_batch_$batch.sp" HEADER="$HEADER" NETLIST="$NETLIST" \
      BANKS="$ROOT/spice/lasma_dco_banks.inc" CODES="@FILE:$WORK/node_codes.txt" POINTS="@FILE:$WORK/node_points_$batch.txt"
    run_marked "$WORK/model_node_batch_$batch.sp" NODE_NOISE_END
    for ((point = first_point; point <= last_point && point < bias_points; point++)); do
      "$MEAS" noisegroups --raw "$WORK/model_node_$point.raw" --out "$WORK/model_node_$point.noise" \
        --sources "$WORK/model_node_$point.sources" --instance xdco >"$WORK/model_node_$point.groups" \
        || lasma_fail "cannot group the noise of bias point $point"
      rm -f "$WORK/model_node_$point.raw"
    done
  done
  awk -v dir="$WORK" '{ printf "%s %s/model_node_%d.sources\n", $1, dir, NR - 1 }' "$WORK/ring_bias.txt" \
    >"$WORK/node_spectra.txt"

  # Every point must give the same devices
  for ((point = 1; point < bias_points; point++)); do
    [ "$(head -n 1 "$WORK/model_node_$point.sources")" = "$(head -n 1 "$WORK/model_node_0.sources")" ] \
      || lasma_fail "bias point $point gives other devices than point 0 in $WORK/model_node_$point.sources"
  done
  lasma_log "noise of p0 in $(lasma_get "$WORK/model_node_0.groups" groups) groups by instance of xdco," \
    "$(lasma_get "$WORK/model_node_0.groups" devices) devices, $(lasma_get "$WORK/model_node_0.groups" parts) parts," \
    "$(lasma_get "$WORK/model_node_0.groups" parts_named_twice) names given twice"

  # Take each device as a source of its own, and report the sources by instance
  # Devices are independent, so their flicker adds after each goes through the ISF; summed first, the pull-down and
  # pull-up of one inverter would cancel in the ISF's mean. A device whose density doubles over the fit band's top
  # decade, as one coupled through capacitors does, is read at the carrier's harmonics, and a driver, flat there, is
  # fitted below the carrier. Buffer and bank devices coupled through the switch lines still rise at the sweep's end,
  # under a thousandth of the node's noise there, and are bounded by their density at that end.
  "$MEAS" ringnoise --isf "$WORK/ring_isf.txt" --spectra "$WORK/node_spectra.txt" --every-column --by-instance \
    --nodes 8 --offset 1e6 --band 1e3:1e9 --total total --faint-share 1e-3 --drop-silent --harmonic-rise 2 \
    --carrier "$(lasma_get "$WORK/ring_isf_figures.txt" isf_freq_hz)" >"$WORK/ring_noise.txt" \
    || lasma_fail "ring noise arithmetic failed"
  figures=$WORK/ring_noise.txt
  silent=$(awk '$1 ~ /_silent$/ && $3 == 1 { sub(/_silent$/, "", $1); printf "%s ", $1 }' "$figures")
  harmonic=$(awk '$1 ~ /_at_harmonics$/ && $3 > 0 { sub(/_at_harmonics$/, "", $1); printf "%s (%d) ", $1, $3 }' "$figures")
  lasma_log "instances dropped as zero at every point and frequency, the held nodes isolating them: ${silent:-none}"
  lasma_log "instances with devices read at the carrier's harmonics, and their count: ${harmonic:-none}"

  # Keep the groups' tables, and drop the devices' (about 1.5 MB a point)
  for ((point = 0; point < bias_points; point++)); do
    rm -f "$WORK/model_node_$point.sources"
  done
}

# Control lines that put one stage at its switching point and write its own devices' noise at its output
# Reads a 'name source output supply noise_file column,...' line; the source is swept from 0 V in 1 mV steps, and
# set where the output crosses half the supply. A finer sweep that started from mid-rail once solved the retiming
# flop at ff to 1.5e16 V, while this one put every stage within 1 mV of half the supply.
stage_control() {
  awk '{
      print "let vsw = -1"
      printf "dc %s 0 %s 1m\n", $2, $4
      printf "meas dc vsw when v(%s)=%g\n", $3, $4 / 2
      printf "alter %s dc = $&vsw\n", $2
      print "op"
      printf "let level = v(%s)\n", $3
      printf "echo \"EDGE_LEVEL %s $&vsw $&level\"\n", $1
      printf "noise v(%s) %s dec 10 1k 1t 1\n", $3, $2
      print "setplot previous"
      columns = $6; gsub(",", " ", columns)
      printf "wrdata %s %s\n", $5, columns
    }'
}

# Run an edge-noise template once for each stage and once more for the slews
# Each stage has an ngspice run of its own, so no stage starts from another's solution.
# usage: edge_runs TEMPLATE NAME=VALUE... < stage lines; leaves model_edge_<stage>.log and model_edge_<template>_slews.log
edge_runs() {
  local template=$1 stem name
  shift
  stem=${template%.sp}
  : >"$WORK/${stem}_empty.txt"
  while read -r name rest; do
    echo "$name $rest" | stage_control >"$WORK/${stem}_$name.control"
    fill "$template" "$WORK/${stem}_$name.sp" "$@" STAGES="@FILE:$WORK/${stem}_$name.control" SLEWS=0
    run_marked "$WORK/${stem}_$name.sp" EDGE_END
  done
  fill "$template" "$WORK/${stem}_slews.sp" "$@" STAGES="@FILE:$WORK/${stem}_empty.txt" SLEWS=1
  run_marked "$WORK/${stem}_slews.sp" EDGE_END
}

# Check that a stage sat within 5% of the supply from half, and print its line of edgenoise's stage file
# usage: stage_line LOG NAME SUPPLY NOISE COLUMNS WAVE SIGNAL DIRECTION COUNT
stage_line() {
  local log=$1 name=$2 supply=$3
  awk -v name="$name" -v supply="$supply" '
    $1 == "EDGE_LEVEL" && $2 == name { level = $4; found = 1 }
    END {
      if (!found) { print "error: no level of stage " name > "/dev/stderr"; exit 1 }
      d = level - supply / 2
      if (d < -0.05 * supply || d > 0.05 * supply) { print "error: stage " name " sat at " level " V" > "/dev/stderr"; exit 1 }
    }' "$log" || lasma_fail "stage $name missed its switching point; log in $log"
  echo "$name $4 $5 $6 $7 $(awk -v s="$supply" 'BEGIN { print s / 2 }') $8 $9"
}

# Edge noise of the receiver and the TDC line, which read nothing of the other parts
edges_blocks_part() {
  # Receiver: input stage at ri, output stage at ref_clk with ri held
  {
    echo "refrx_input vref xrefrx.ri $vdd model_refrx_in.noise onoise_n.xrefrx.nip,onoise_n.xrefrx.nin"
    echo "refrx_output vri_b ref_clk_b $vdd model_refrx_out.noise onoise_n.xrefrx_b.nop,onoise_n.xrefrx_b.non"
  } | edge_runs model_edge_refrx.sp HEADER="$HEADER" NETLIST="$NETLIST"
  {
    stage_line "$WORK/model_edge_refrx_refrx_input.log" refrx_input "$vdd" "$WORK/model_refrx_in.noise" \
      onoise_n.xrefrx.nip,onoise_n.xrefrx.nin "$WORK/model_refrx.wave" 'v(xrefrx.ri)' fall 1
    stage_line "$WORK/model_edge_refrx_refrx_output.log" refrx_output "$vdd" "$WORK/model_refrx_out.noise" \
      onoise_n.xrefrx_b.nop,onoise_n.xrefrx_b.non "$WORK/model_refrx.wave" 'v(ref_clk)' rise 1
  } >"$WORK/edge_refrx.stages"
  "$MEAS" edgenoise --stages "$WORK/edge_refrx.stages" >"$WORK/edge_refrx.txt" || lasma_fail "receiver edge noise failed"

  # TDC: one line stage, times the eleven stages from start to flop 4's input n10
  echo "tdc_line vstage stage_out $vdd model_tdc_stage.noise onoise_n.xstage.np,onoise_n.xstage.nn" \
    | edge_runs model_edge_tdc.sp HEADER="$HEADER" NETLIST="$NETLIST"
  stage_line "$WORK/model_edge_tdc_tdc_line.log" tdc_line "$vdd" "$WORK/model_tdc_stage.noise" \
    onoise_n.xstage.np,onoise_n.xstage.nn "$WORK/model_tdc.wave" 'v(xtdc.n10)' both 11 >"$WORK/edge_tdc.stages"
  "$MEAS" edgenoise --stages "$WORK/edge_tdc.stages" >"$WORK/edge_tdc.txt" || lasma_fail "TDC edge noise failed"
  show "$WORK/edge_refrx.txt" "$WORK/edge_tdc.txt"
}

# The delay from p45 to fb_clk in the retiming flop's slews run
# Each fall of p45 is paired with the next rise of fb_clk; the least pair is an edge that took a pulse.
# usage: retime_delay WAVE STOP_S
retime_delay() {
  measure delay_min_s delay --wave "$1" --from-signal 'v(p45)' --from-fall --to-signal 'v(fb_clk)' --vth "$half" \
    --from "$(awk -v t="$2" 'BEGIN { print t / 6 }')" --to "$2" >"$WORK/retime_p45_fb.txt"
}

# Edge noise of the retiming flop, and the delay from p45 to fb_clk, from the ring run's p45
edges_part() {
  local p45_from p45_to replay_stop step columns wave=$WORK/model_retime.wave

  # Retiming flop: p45 replayed from the ring run, through its buffer and the flop's four stages
  # A noiseless ring run has no ISF, and the law's frequency places the replay's window there.
  local ring_hz
  if [ "$noiseless" = 0 ]; then
    ring_hz=$(lasma_get "$WORK/ring_isf_figures.txt" isf_freq_hz)
  else
    ring_hz=$(lasma_get "$WORK/noise_codes.txt" freq_hz)
  fi
  read -r p45_from p45_to <<<"$(awk -v t="$ring_hz" 'BEGIN { p = 1 / t; printf "%.6e %.6e\n", 2.5 * p, 5.5 * p }')"
  awk -v from="$p45_from" -v to="$p45_to" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(p45)") column = i; if (!column) exit 1; next }
    $1 >= from && $1 <= to { printf "+ %.6e %.6e\n", $1 - from, $column; n++ }
    END { if (n < 100) exit 1 }' "$WORK/model_ring.wave" >"$WORK/retime_p45.txt" \
    || lasma_fail "no p45 waveform to replay in $WORK/model_ring.wave"
  replay_stop=$(awk 'END { printf "%.6e\n", $2 }' "$WORK/retime_p45.txt")
  step=$(awk 'NR == 2 { a = $2 } NR == 3 { printf "%.4e\n", $2 - a; exit }' "$WORK/retime_p45.txt")

  # Move the divider's output at each rise of p45, half a cycle from the sampling edges, so fb_clk rises and falls
  "$MEAS" edges --wave "$WORK/model_ring.wave" --signal 'v(p45)' --vth "$half_ring" --from "$p45_from" --to "$p45_to" \
    >"$WORK/retime_p45_rises.txt" || lasma_fail "no rise of p45 to replay"
  awk -v from="$p45_from" -v v="$vdd" '
    BEGIN { print "+ 0 0"; level = 0 }
    { t = $1 - from; printf "+ %.6e %g %.6e %g\n", t - 10e-12, level * v, t + 10e-12, (1 - level) * v; level = 1 - level }' \
    "$WORK/retime_p45_rises.txt" >"$WORK/retime_div.txt"
  columns=onoise_n.xbuf.nn,onoise_n.xbuf.np
  if [ "$noiseless" != 0 ]; then
    # the slews run alone, for the delay from p45 to fb_clk
    edge_runs model_edge_retime.sp HEADER="$HEADER" NETLIST="$NETLIST" P45="@FILE:$WORK/retime_p45.txt" \
      DIV="@FILE:$WORK/retime_div.txt" STEP="$step" STOP="$replay_stop" </dev/null
    retime_delay "$wave" "$replay_stop"
    return 0
  fi
  {
    echo "retime_clock vp45 rt_clk $vdda model_retime_clock.noise $columns"
    echo "retime_y vclk_y xrt_y.y $vdd model_retime_y.noise onoise_n.xrt_y.ne1,onoise_n.xrt_y.ne2,onoise_n.xrt_y.ne3"
    echo "retime_r vy_r xrt_r.r $vdd model_retime_r.noise onoise_n.xrt_r.no1,onoise_n.xrt_r.no2,onoise_n.xrt_r.no3"
    echo "retime_qn vr_qn xrt_qn.qn $vdd model_retime_qn.noise onoise_n.xrt_qn.nb1,onoise_n.xrt_qn.nb2"
    echo "retime_q vqn_q fb_clk_q $vdd model_retime_q.noise onoise_n.xrt_q.nb3,onoise_n.xrt_q.nb4"
  } | edge_runs model_edge_retime.sp HEADER="$HEADER" NETLIST="$NETLIST" P45="@FILE:$WORK/retime_p45.txt" \
    DIV="@FILE:$WORK/retime_div.txt" STEP="$step" STOP="$replay_stop"
  {
    stage_line "$WORK/model_edge_retime_retime_clock.log" retime_clock "$vdda" "$WORK/model_retime_clock.noise" "$columns" \
      "$wave" 'v(rt_clk)' rise 1
    stage_line "$WORK/model_edge_retime_retime_y.log" retime_y "$vdd" "$WORK/model_retime_y.noise" \
      onoise_n.xrt_y.ne1,onoise_n.xrt_y.ne2,onoise_n.xrt_y.ne3 "$wave" 'v(xrt.y)' fall 1
    stage_line "$WORK/model_edge_retime_retime_r.log" retime_r "$vdd" "$WORK/model_retime_r.noise" \
      onoise_n.xrt_r.no1,onoise_n.xrt_r.no2,onoise_n.xrt_r.no3 "$wave" 'v(xrt.r)' rise 1
    stage_line "$WORK/model_edge_retime_retime_qn.log" retime_qn "$vdd" "$WORK/model_retime_qn.noise" \
      onoise_n.xrt_qn.nb1,onoise_n.xrt_qn.nb2 "$wave" 'v(xrt.qn)' fall 1
    stage_line "$WORK/model_edge_retime_retime_q.log" retime_q "$vdd" "$WORK/model_retime_q.noise" \
      onoise_n.xrt_q.nb3,onoise_n.xrt_q.nb4 "$wave" 'v(fb_clk)' rise 1
  } >"$WORK/edge_retime.stages"
  "$MEAS" edgenoise --stages "$WORK/edge_retime.stages" >"$WORK/edge_retime.txt" || lasma_fail "retiming edge noise failed"

  retime_delay "$wave" "$replay_stop"
  show "$WORK/edge_retime.txt"
}

# Write the fit file from every part's results
fit_part() {
  local fit=$WORK/lasma_fit.txt flips duty delay_ps
  duty=$(first_key "$WORK/refrx/out.txt" duty_pct refrx.duty_pct refrx_duty_pct)
  delay_ps=$(first_key "$WORK/refrx/out.txt" delay_ps refrx.delay_ps refrx_delay_ps)
  flips=$(awk 'NF == 2 && $1 ~ /^[0-7]$/ { printf "tdc_flip%d_ps %s\n", $1, $2 }' "$WORK/flips/tdc_flips.txt" | sort)
  {
    echo "# LASMA model fit, written by benches/model.sh at corner $corner from its block runs (schematic)"
    echo "# DCO law: period_ps = dco_k_ps_per_ff * (dco_d_ff + C_ring), C_ring = coarse cu_coarse + series(cb1,"
    echo "# c_mid + middle cu_middle + series(cb2, c_fine + fine cu_fine)), bank values with cscale applied"
    echo "corner_temp_c $temp"
    echo "vdd_v $vdd"
    echo "vdda_v $vdda"
    echo "cscale $cscale"
    echo "reference_hz 250e6"
    awk -v d="$duty" 'BEGIN { printf "ref_high_ps %.3f\n", d / 100 * 4000 }'
    cat "$WORK/law.txt"
    echo "$flips"
    echo "refrx_delay_ps $delay_ps"

    # fb_clk trails the p0 edge that ends a count by p0 to p45's fall, then p45's fall to fb_clk
    awk -v a="$(cat "$WORK/ring_p0_p45.txt")" -v b="$(cat "$WORK/retime_p45_fb.txt")" \
      'BEGIN { printf "fb_delay_ps %.3f\n", (a + b) * 1e12 }'

    # The co-simulated logic drives a code pin 11 ps after ref_clk crosses half supply (1 ps sense, 1 ps logic,
    # half of an 18 ps ramp); the bit buffers add their delay, each bit weighted by its capacitance.
    awk '{ w = 2 ^ $1; sum += w * ($2 + $3) / 2; weight += w } END { printf "code_delay_ps %.3f\n", 11 + sum / weight * 1e12 }' \
      "$WORK/ring_bits.txt"
    if [ "$noiseless" = 0 ]; then
      echo "dco_noise_hz $(lasma_get "$WORK/ring_isf_figures.txt" isf_freq_hz)"
      echo "dco_white_dbc_hz $(lasma_get "$WORK/ring_noise.txt" dco_white_dbc_hz)"
      echo "dco_flicker_corner_hz $(lasma_get "$WORK/ring_noise.txt" dco_flicker_corner_hz)"
      echo "refrx_jitter_ps $(lasma_get "$WORK/edge_refrx.txt" jitter_ps)"
      echo "tdc_jitter_ps $(lasma_get "$WORK/edge_tdc.txt" jitter_ps)"
      echo "retime_jitter_ps $(lasma_get "$WORK/edge_retime.txt" jitter_ps)"
    else
      echo "# noiseless: no kicks and no noise runs, for the step response alone"
    fi
  } >"$fit"
  [ "$(grep -c '^tdc_flip[0-7]_ps ' "$fit")" -eq 8 ] || lasma_fail "the fit file lacks flip points"
  lasma_log "wrote $fit"
}

# Run the model on the fit and print every figure
model_part() {
  local model=$ROOT/build/bin/lasma_model cpu
  [ "$noiseless" = 0 ] || lasma_fail "the model's figures need the noise runs; unset LASMA_NOISELESS"
  cpu=$(cat "$WORK"/cpu_log.txt "$WORK"/*/cpu_log.txt 2>/dev/null | awk '{ s += $1 + $2 } END { printf "%.1f\n", s }')
  echo "cpu_s = $cpu"
  echo "dco_residual_pct = $(awk '$1 == "dco_residual_pct" { print $2 }' "$WORK/law.txt")"
  echo "dco_fit_points = $(awk '$1 == "dco_fit_points" { print $2 }' "$WORK/law.txt")"
  awk '$1 ~ /^(dco_noise_hz|dco_white_dbc_hz|dco_flicker_corner_hz|refrx_jitter_ps|tdc_jitter_ps|retime_jitter_ps|fb_delay_ps|code_delay_ps)$/ {
      print $1 " = " $2 }' "$WORK/lasma_fit.txt"
  [ -x "$model" ] || lasma_fail "missing $model (run make model-tools); the fit is in $WORK/lasma_fit.txt"
  # Lock takes the worst of seeds 1 to 64, since its tail moves by a few hundred ns from seed to seed; bandwidth and
  # jitter keep seed 1
  "$model" figures --fit "$WORK/lasma_fit.txt" --seed 1 --lock-seeds 1-64 >"$WORK/model_figures.txt" \
    || lasma_fail "lasma_model failed on $WORK/lasma_fit.txt"
  grep -E '^[a-z_0-9]+ = ' "$WORK/model_figures.txt" || lasma_fail "lasma_model printed no figure"
}

# Run the parts asked for
# The receiver and the receiver's and TDC's edge noise read nothing of the other parts, and each writes files of its
# own, so where the thread budget allows they start in the background (one ngspice run each) while the law, the ring
# run and the retiming flop's edge noise, which each read the part before, go on in order. The flips need the ring
# run's p45 and start beside the edges. The fit and model parts, or the end, wait for them.
parts=("$@")
[ ${#parts[@]} -gt 0 ] || parts=(law refrx ring flips edges fit model)
for part in "${parts[@]}"; do
  case "$part" in
    law | refrx | ring | flips | edges | fit | model) ;;
    *) lasma_fail "unknown part '$part': use law, refrx, ring, flips, edges, fit or model" ;;
  esac
done
declare -A background=()
# A part that fails ends the bench, and the background runs with it
trap lasma_kill_jobs EXIT
# Start a part in the background, or run it now when the thread budget is one
jobs=$(lasma_jobs 4)
start_part() {
  if [ "$jobs" -gt 1 ]; then
    lasma_log "part $1, in the background"
    "$1" &
    background[$1]=$!
  else
    lasma_log "part $1"
    "$1"
  fi
}
for part in "${parts[@]}"; do
  case "$part" in
    refrx) start_part refrx_part ;;
    edges) [ "$noiseless" = 0 ] || continue; start_part edges_blocks_part ;;
  esac
done
wait_background() {
  local run
  for run in "${!background[@]}"; do
    wait "${background[$run]}" || lasma_fail "part $run failed"
    unset "background[$run]"
  done
}
for part in "${parts[@]}"; do
  case "$part" in
    refrx) continue ;;
    flips)
      start_part flips_part
      continue
      ;;
    fit | model) wait_background ;;
  esac
  lasma_log "part $part"
  "${part}_part"
done
wait_background
[[ " ${parts[*]} " != *" model "* ]] || lasma_cpu_figures
