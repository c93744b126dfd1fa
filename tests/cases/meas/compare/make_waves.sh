#!/usr/bin/env bash
# Step response waves for lasma_meas compare
# usage: make_waves.sh OUT_FOLDER
set -eu
out=${1:?output folder}
mkdir -p "$out"

# List the edges, one 'signal crossing_s' a line
# ref_clk rises every 4 ns from 5 ns. The feedback edge of cycle k crosses 30 ps + FACTOR * e_k after it, cycle SKIP
# (-1 for none) has none, and one feedback edge comes a period before the first reference edge.
edges() {
  awk -v factor="$1" -v skip="$2" 'BEGIN {
    split("16 16 12 8 5 3 2 1 0.5 -0.5", e, " ")
    printf "fb %.15e\n", 5e-9 - 4e-9 + 30e-12 + factor * e[1] * 1e-12
    for (k = 0; k < 10; k++) {
      printf "ref %.15e\n", 5e-9 + k * 4e-9
      if (k != skip) printf "fb %.15e\n", 5e-9 + k * 4e-9 + 30e-12 + factor * e[k + 1] * 1e-12
    }
  }'
}

# Write a wave from an edge list
# Each edge is a 20 ps ramp centred on its crossing of 0.35 V, high for 2 ns, with a row at every corner of
# every ramp, so each crossing lies exactly on a straight segment.
wave() {
  local list=$1 file=$2
  {
    echo 0
    echo 44e-9
    awk '{ c = $2; printf "%.15e\n%.15e\n%.15e\n%.15e\n", c - 10e-12, c + 10e-12, c + 1990e-12, c + 2010e-12 }' "$list"
  } | sort -g | uniq | awk -v list="$list" '
    function pulse(t, c) {
      if (t <= c - 10e-12 || t >= c + 2010e-12) return 0
      if (t < c + 10e-12) return 0.7 * (t - c + 10e-12) / 20e-12
      if (t <= c + 1990e-12) return 0.7
      return 0.7 * (c + 2010e-12 - t) / 20e-12
    }
    BEGIN {
      while ((getline line < list) > 0) { split(line, f, " "); if (f[1] == "ref") ref[nr++] = f[2]; else fb[nf++] = f[2] }
      print "time ref_clk fb_clk"
    }
    {
      r = 0; b = 0
      for (k = 0; k < nr; k++) r += pulse($1, ref[k])
      for (k = 0; k < nf; k++) b += pulse($1, fb[k])
      printf "%.15e %.9f %.9f\n", $1, r, b
    }' >"$file"
}

# Write the cases
edges 1 -1 >"$out/step.edges"
wave "$out/step.edges" "$out/step.wave"
edges 2 -1 >"$out/step_double.edges"
wave "$out/step_double.edges" "$out/step_double.wave"
edges 1 5 >"$out/step_gap.edges"
wave "$out/step_gap.edges" "$out/step_gap.wave"
