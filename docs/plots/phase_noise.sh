#!/usr/bin/env bash
# Makes docs/plots/phase_noise.png: the output phase noise by source, a MODEL ESTIMATE (from .noise
# and simulated sensitivities through the loop's transfer functions, model/README.md).
#   bash docs/plots/phase_noise.sh [PARAMS]   run build/model/nossclk_model on PARAMS (default
#                                             tests/cases/model/params_typ.txt, the committed copy
#                                             of the model bench's block runs at typ of CI's
#                                             clean-clone run of commit 575c2ff) and plot it
# The title names the params file and, for a copy made by tests/cases/model/snapshot.sh, the run
# its first line names and which cells that run simulated extracted. A file of block runs before
# the reference noise fold (noise_ref_s2_hz, docs/notes/model-ref-noise-fold.md) is refused
# before the model runs: its run refuses it. Needs gnuplot.
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "phase_noise: gnuplot is not installed" >&2; exit 2; }
[ -x build/model/nossclk_model ] || { echo "phase_noise: build/model/nossclk_model is not built" >&2; exit 2; }
params=${1:-tests/cases/model/params_typ.txt}
[ -s "$params" ] || { echo "phase_noise: $params is missing" >&2; exit 2; }
grep -qE '^noise_ref_s2 ' "$params" || {
  echo "phase_noise: $params has no noise_ref_s2 (block runs before the reference noise fold?): nossclk_model run refuses it" >&2; exit 2; }
# the run that the copy names (its first line: "# COPY of a block characterisation (WHAT) by
# tests/cases/model/snapshot.sh, from: RUN (...)"), shortened to its run and commit
src=$(awk 'NR == 1 && /^# COPY of a block characterisation \(/ {
  w = $0; sub(/^# COPY of a block characterisation \(/, "", w); sub(/\) by .*/, "", w)
  r = $0; sub(/.*, from: /, "", r); sub(/ \(.*/, "", r); sub(/^benches\/blockruns.sh at corner [a-z]+ inside /, "", r)
  print "block runs: " r "\\n(" w ")" }' "$params")
mkdir -p build/model/plot
tab=build/model/plot/pn.txt
build/model/nossclk_model run --params "$params" --pn-table "$tab" > build/model/plot/run.txt
jit=$(awk '$1 == "jitter_ps" { print $3 }' build/model/plot/run.txt)
[ -n "$jit" ] || { echo "phase_noise: no jitter_ps from the model" >&2; exit 1; }
corner=$(awk '$1 == "corner" { print $2; exit }' "$params")
gnuplot <<GP
set terminal pngcairo size 640,400 font ",8"
set output "docs/plots/phase_noise.png"
set title "Phase noise by source, MODEL ESTIMATE (.noise, sensitivities), $corner\nnossclk_model run --params $params${src:+\n$src}\n10 kHz to 100 MHz: $jit ps rms" noenhanced
set logscale x
set xrange [1e4:1e8]
set xlabel "offset (Hz)"
set ylabel "L(f) at the output (dBc/Hz)"
set grid
set key outside right
plot for [i=2:8] "$tab" using 1:i with lines lw (i == 8 ? 2.5 : 1.2) title columnhead(i)
GP
echo "wrote docs/plots/phase_noise.png from $params"
