#!/usr/bin/env bash
# Makes docs/plots/phase_noise.png: the output phase noise by source, a MODEL ESTIMATE (from .noise
# and simulated sensitivities through the loop's transfer functions, model/README.md).
#   bash docs/plots/phase_noise.sh [PARAMS]   run build/model/nossclk_model on PARAMS (default
#                                             tests/cases/model/params_typ.txt, a committed copy of
#                                             a block characterisation, schematic) and plot it
# The title names the params file, whose first line names the run it came from. Needs gnuplot.
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "phase_noise: gnuplot is not installed" >&2; exit 2; }
[ -x build/model/nossclk_model ] || { echo "phase_noise: build/model/nossclk_model is not built" >&2; exit 2; }
params=${1:-tests/cases/model/params_typ.txt}
[ -s "$params" ] || { echo "phase_noise: $params is missing" >&2; exit 2; }
mkdir -p build/model/plot
tab=build/model/plot/pn.txt
build/model/nossclk_model run --params "$params" --pn-table "$tab" > build/model/plot/run.txt
jit=$(awk '$1 == "jitter_ps" { print $3 }' build/model/plot/run.txt)
[ -n "$jit" ] || { echo "phase_noise: no jitter_ps from the model" >&2; exit 1; }
corner=$(awk '$1 == "corner" { print $2; exit }' "$params")
gnuplot <<GP
set terminal pngcairo size 640,360 font ",8"
set output "docs/plots/phase_noise.png"
set title "Phase noise by source, MODEL ESTIMATE (.noise, sensitivities), $corner\nnossclk_model run --params $params\n10 kHz to 100 MHz: $jit ps rms" noenhanced
set logscale x
set xrange [1e4:1e8]
set xlabel "offset (Hz)"
set ylabel "L(f) at the output (dBc/Hz)"
set grid
set key outside right
plot for [i=2:8] "$tab" using 1:i with lines lw (i == 8 ? 2.5 : 1.2) title columnhead(i)
GP
echo "wrote docs/plots/phase_noise.png from $params"
