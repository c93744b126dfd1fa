#!/usr/bin/env bash
# Synthetic inputs of the model-bench measurements
# usage: make_cases.sh OUT_DIR
# Every file has a closed-form answer, given beside its case in tests/suite_meas.sh.
set -euo pipefail
out=${1:?output folder}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"

# Write a DCO table from the bridge law with the sizing tool's fixed loads
# The loads are those of tools/mack/lasma_dco.cfg (32.87 and 193.71 fF), and every step is its weight, so this
# law is worked out apart from the one under test.
law_table() {
  awk -v k="$1" -v d="$2" -v bump_row="${3:-0}" -v bump="${4:-0}" '
    function series(a, b) { return a * b / (a + b) }
    function period(c, m, f) { return k * (d + c * 4.36 + series(104, 32.87 + m * 0.5505316422 + series(48, 193.71 + f * 0.9316838813))) }
    { p = period($1, $2, $3); if (NR == bump_row) p *= 1 + bump; printf "%d %d %d %.9e\n", $1, $2, $3, 1e12 / p }'
}
law_codes() {
  printf '%s\n' "2 32 32" "10 32 32" "20 0 32" "20 63 32" "20 32 0" "20 32 63" "30 32 32" "45 32 32" "63 32 32"
}
law_codes | law_table 1.9 42 >"$out/law.table"
law_codes | law_table 1.9 42 1 0.01 >"$out/law_bump_first.table"
law_codes | tac | law_table 1.9 42 9 0.01 >"$out/law_bump_last.table"
law_codes | head -n 5 | law_table 1.9 42 >"$out/law_five.table"
law_codes | law_table 1.9 42 | awk 'NR == 4 { $4 = "3.1e9x" } { print }' >"$out/law_garbled.table"
{ law_codes; echo "20 32 32"; echo "20 32 32"; } | law_table 1.9 42 >"$out/law_twice.table"

# Write a fit file of a known law and the frequency at codes 20 32 32
awk '{ print }' "$here/fit_law.txt" >"$out/law_fit.txt"
awk -v k=3.8 -v d=21 '
  function series(a, b) { return a * b / (a + b) }
  BEGIN { printf "%.9e\n", 1e12 / (k * (d + 20 * 2.2 + series(60, 17 + 32 * 0.3 + series(24, 97 + 32 * 0.5)))) }' \
  >"$out/law_fit_target.txt"
grep -v '^cu_fine_ff' "$here/fit_law.txt" >"$out/law_fit_missing.txt"

# Write the known law's frequency, fine gain and middle gain at codes 20 31 40, each gain over a code either side
awk -v k=3.8 -v d=21 '
  function series(a, b) { return a * b / (a + b) }
  function f(c, m, x) { return 1e12 / (k * (d + c * 2.2 + series(60, 17 + m * 0.3 + series(24, 97 + x * 0.5)))) }
  BEGIN { printf "%.9e %.9e %.9e\n", f(20, 31, 40), (f(20, 31, 41) - f(20, 31, 39)) / 2, (f(20, 32, 40) - f(20, 30, 40)) / 2 }' \
  >"$out/law_fit_codes.txt"

# Write a clock whose phase steps at each kick by h(x) q, h(x) = h0 (0.2 + cos 2 pi x)
# The probe is a sine at 3 GHz sampled every 1 ps, and a second one lags it by 0.15 cycle. A kick at phase x (cycles after the probe's rising zero)
# advances the phase, so its edges come early.
kick_wave() {
  awk -v name="$1" -v kicks_file="$2" -v charge="$3" -v count="$4" -v order="$5" 'BEGIN {
    pi = atan2(0, -1); period = 1e12 / 3e9; h0 = 1e13
    spacing = (1 + 1.25 / count) * period
    for (k = 0; k < count; k++) {
      start[k] = (5 * period + k * spacing) * 1e-12
      stop[k] = start[k] + 5e-12
    }
    printf "time probe lagging\n" > name
    phase = 0; next_kick = 0
    for (i = 0; i * 1e-12 <= start[count - 1] + 4 * period * 1e-12; i++) {
      t = i * 1e-12
      if (next_kick < count && t >= stop[next_kick]) {
        centre = 0.5 * (start[next_kick] + stop[next_kick])
        x = (centre * 1e12 / period) + phase / (2 * pi)
        x -= int(x)
        phase += h0 * (0.2 + cos(2 * pi * x)) * charge
        next_kick++
      }
      theta = 2 * pi * t * 1e12 / period + phase
      printf "%.6e %.9f %.9f\n", t, 0.35 * sin(theta), 0.35 * sin(theta - 0.3 * pi) >> name
    }
    for (k = 0; k < count; k++) {
      j = order == "reversed" ? count - 1 - k : k
      printf "%.6e %.6e %g\n", start[j], stop[j], charge >> kicks_file
    }
  }'
}
rm -f "$out"/kicks_*.txt
kick_wave "$out/kick_1fc.wave" "$out/kicks_1fc.txt" 1e-15 24 forward
kick_wave "$out/kick_2fc.wave" "$out/kicks_2fc_reversed.txt" 2e-15 24 reversed
head -n 12 "$out/kicks_1fc.txt" >"$out/kicks_half.txt"
awk 'NR == 3 { $3 = "1e-15q" } { print }' "$out/kicks_1fc.txt" >"$out/kicks_garbled.txt"
awk 'NR == 40 { $2 = "0.1x" } { print }' "$out/kick_1fc.wave" >"$out/kick_garbled.wave"

# Write levels of a cosine over a 3 GHz probe
awk 'BEGIN {
    pi = atan2(0, -1); period = 1e12 / 3e9
    print "time probe cosine"
    for (i = 0; i <= 4000; i++) { t = i * 0.25; printf "%.6e %.9f %.9f\n", t * 1e-12, sin(2 * pi * t / period), cos(2 * pi * t / period) }
  }' >"$out/cycle.wave"

# Write an ISF table, h0 (0.2 + cos 2 pi x) at 32 phases, and 16 bias points of two device groups
# Group n carries white A0 and flicker A0 * 1 MHz in the first half cycle, group p in the second, each a
# millionth of that in its other half.
awk 'BEGIN {
    pi = atan2(0, -1)
    print "# phase_cycles isf_rad_per_c shift_ps"
    for (j = 31; j >= 0; j--) printf "%.6f %.9e 0\n", j / 32, 1e13 * (0.2 + cos(2 * pi * j / 32))
  }' >"$out/ring.isf"
: >"$out/ring_spectra.txt"
for i in $(seq 0 15); do
  awk -v i="$i" 'BEGIN {
      a0 = 2e-22; b0 = 2e-16
      n = (i < 8) ? 1 : 1e-6; p = (i < 8) ? 1e-6 : 1
      print "frequency n p"
      for (e = 0; e <= 30; e++) { f = 1e3 * 10 ^ (e / 5); printf "%.9e %.9e %.9e\n", f, n * (a0 + b0 / f), p * (a0 + b0 / f) }
    }' >"$out/ring_$i.spectrum"
  printf '%s %s\n' "$(awk -v i="$i" 'BEGIN { print i / 16 }')" "$out/ring_$i.spectrum" >>"$out/ring_spectra.txt"
done
tac "$out/ring_spectra.txt" >"$out/ring_spectra_reversed.txt"
head -n 12 "$out/ring_spectra.txt" >"$out/ring_spectra_few.txt"
awk 'NR == 10 { $2 = "nan" } { print }' "$out/ring_3.spectrum" >"$out/ring_garbled.spectrum"
awk -v bad="$out/ring_garbled.spectrum" 'NR == 4 { $2 = bad } { print }' "$out/ring_spectra.txt" >"$out/ring_spectra_garbled.txt"
awk -v bad="$out/none.spectrum" 'NR == 4 { $2 = bad } { print }' "$out/ring_spectra.txt" >"$out/ring_spectra_missing.txt"

# Write the same bias points with each device a column of its own, named by its instance
# inv.n and inv.p are n and p above, quiet.n is zero everywhere, and lumped holds n + p in one column.
: >"$out/ring_sources.txt"
: >"$out/ring_lumped.txt"
for i in $(seq 0 15); do
  awk 'NR == 1 { print "frequency inv.n inv.p quiet.n total"; next } { printf "%s %s %s 0 %.9e\n", $1, $2, $3, $2 + $3 }' \
    "$out/ring_$i.spectrum" >"$out/ring_sources_$i.spectrum"
  awk 'NR == 1 { print "frequency lumped"; next } { printf "%s %.9e\n", $1, $2 + $3 }' \
    "$out/ring_$i.spectrum" >"$out/ring_lumped_$i.spectrum"
  printf '%s %s\n' "$(awk -v i="$i" 'BEGIN { print i / 16 }')" "$out/ring_sources_$i.spectrum" >>"$out/ring_sources.txt"
  printf '%s %s\n' "$(awk -v i="$i" 'BEGIN { print i / 16 }')" "$out/ring_lumped_$i.spectrum" >>"$out/ring_lumped.txt"
done
awk 'NR == 7 { $3 = "2e-22q" } { print }' "$out/ring_sources_3.spectrum" >"$out/ring_sources_garbled.spectrum"
awk -v bad="$out/ring_sources_garbled.spectrum" 'NR == 4 { $2 = bad } { print }' "$out/ring_sources.txt" \
  >"$out/ring_sources_garbled.txt"
awk -v bad="$out/none.spectrum" 'NR == 1 { $2 = bad } { print }' "$out/ring_sources.txt" >"$out/ring_sources_missing.txt"

# Write 16 bias points swept to 1 THz with a group coupled through a capacitor, and an ISF with a second harmonic
# Columns n and p are those above. Group bank is stationary, A (f/fc)^2 / (1 + (f/fc)^2) with fc = 30 GHz, and
# A is set so that at 3 GHz it is 1.08 A0: through h(x) = h0 (0.2 + cos 2 pi x) its phase noise equals that of n
# and p together. Group rising keeps rising to the sweep's end, flat is white A0, and total is n + p + bank. Group
# faint rises as rising does at a trillionth of its level, and total_faint and total_rising add faint or rising to total.
awk 'BEGIN {
    pi = atan2(0, -1)
    print "# phase_cycles isf_rad_per_c shift_ps"
    for (j = 0; j < 32; j++) printf "%.6f %.9e 0\n", j / 32, 1e13 * (0.2 + cos(2 * pi * j / 32) + 0.5 * cos(4 * pi * j / 32))
  }' >"$out/ring_second.isf"
: >"$out/ring_coupled.txt"
for i in $(seq 0 15); do
  awk -v i="$i" 'BEGIN {
      a0 = 2e-22; b0 = 2e-16; a = 1.08 * a0 * 101; fc = 3e10
      n = (i < 8) ? 1 : 1e-6; p = (i < 8) ? 1e-6 : 1
      print "frequency n p bank bank_again rising flat total faint total_faint total_rising"
      for (e = 0; e <= 45; e++) {
        f = 1e3 * 10 ^ (e / 5); r = (f / fc) ^ 2
        sn = n * (a0 + b0 / f); sp = p * (a0 + b0 / f); sb = a * r / (1 + r)
        printf "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", f, sn, sp, sb, sb, a * r, a0, sn + sp + sb, \
          1e-12 * a * r, sn + sp + sb + 1e-12 * a * r, sn + sp + sb + a * r
      }
    }' >"$out/ring_coupled_$i.spectrum"
  printf '%s %s\n' "$(awk -v i="$i" 'BEGIN { print i / 16 }')" "$out/ring_coupled_$i.spectrum" >>"$out/ring_coupled.txt"
done
awk 'NR == 30 { $4 = "nan" } { print }' "$out/ring_coupled_5.spectrum" >"$out/ring_coupled_garbled.spectrum"
awk -v bad="$out/ring_coupled_garbled.spectrum" 'NR == 6 { $2 = bad } { print }' "$out/ring_coupled.txt" \
  >"$out/ring_coupled_garbled.txt"

# Write an output noise spectrum (A + B/f) / (1 + (f/fp)^2) and a clock with 20 ps rises and 40 ps falls
awk 'BEGIN {
    a = 1e-16; b = 1e-10; pole = 1e10
    print "frequency stage other"
    for (e = 0; e <= 180; e++) { f = 1e3 * 10 ^ (e / 20); s = (a + b / f) / (1 + (f / pole) ^ 2); printf "%.9e %.9e %.9e\n", f, 0.75 * s, 0.25 * s }
  }' >"$out/edge.spectrum"
awk 'BEGIN {
    print "time out"
    for (i = 0; i <= 1000; i++) {
      t = i % 250
      v = t < 100 ? 0 : t < 120 ? 0.7 * (t - 100) / 20 : t < 200 ? 0.7 : t < 240 ? 0.7 * (240 - t) / 40 : 0
      printf "%.6e %.9f\n", i * 1e-12, v
    }
  }' >"$out/edge.wave"
stage() { printf '%s %s stage,other %s out 0.35 %s %s\n' "$1" "$out/edge.spectrum" "$out/edge.wave" "$2" "$3"; }
stage rising rise 1 >"$out/edge_rise.stages"
stage falling fall 1 >"$out/edge_fall.stages"
stage both both 1 >"$out/edge_both.stages"
{ stage line rise 11; stage flop fall 1; } >"$out/edge_two.stages"
stage odd sideways 1 >"$out/edge_direction.stages"
printf 'line %s stage %s out 0.35 rise 1\n' "$out/edge.spectrum" "$out/none.wave" >"$out/edge_missing.stages"
printf 'line %s stage,third %s out 0.35 rise 1\n' "$out/edge.spectrum" "$out/edge.wave" >"$out/edge_column.stages"
