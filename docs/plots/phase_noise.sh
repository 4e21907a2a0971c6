#!/usr/bin/env bash
# Makes docs/plots/phase_noise.png: the output phase noise by source, a MODEL ESTIMATE (from .noise
# and simulated sensitivities through the loop's transfer functions, model/README.md).
#   bash docs/plots/phase_noise.sh RUN_DIR   plot RUN_DIR/pn.txt, the table that benches/model.sh
#                                            leaves (signoff sim signoff/nossclk.toml model ...)
#   bash docs/plots/phase_noise.sh           run the model on tests/cases/model/params_hand_typ.txt
#                                            (hand-made params) and plot that
# The title names the run. Needs gnuplot and build/model/nossclk_model.
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "phase_noise: gnuplot is not installed" >&2; exit 2; }
if [ $# -ge 1 ]; then
  tab="$1/pn.txt"
  [ -s "$tab" ] || { echo "phase_noise: $tab is missing" >&2; exit 2; }
  title="Phase noise by source, MODEL ESTIMATE\\nrun: signoff sim signoff/nossclk.toml model ($1)"
else
  [ -x build/model/nossclk_model ] || { echo "phase_noise: build/model/nossclk_model is not built" >&2; exit 2; }
  mkdir -p build/model/plot
  tab=build/model/plot/pn.txt
  build/model/nossclk_model run --params tests/cases/model/params_hand_typ.txt --pn-table "$tab" > build/model/plot/run.txt
  title="Phase noise by source, MODEL ESTIMATE\\nfrom HAND-MADE params: docs/plots/phase_noise.sh (tests/cases/model/params_hand_typ.txt)"
fi
jit=$(awk '$1 == "jitter_ps" { print $3 }' "$(dirname "$tab")/run.txt" 2>/dev/null || true)
[ -n "$jit" ] || jit=$(awk '$1 == "jitter_ps" { print $3 }' "$(dirname "$tab")/model_run.txt" 2>/dev/null || true)
gnuplot <<GP
set terminal pngcairo size 720,420 font ",9"
set output "docs/plots/phase_noise.png"
set title "$title\nintegrated 10 kHz to 100 MHz: ${jit:-?} ps rms" noenhanced
set logscale x
set xrange [1e4:1e8]
set xlabel "offset (Hz)"
set ylabel "L(f) at the output (dBc/Hz)"
set grid
set key outside right
plot for [i=2:8] "$tab" using 1:i with lines lw (i == 8 ? 2.5 : 1.2) title columnhead(i)
GP
echo "wrote docs/plots/phase_noise.png from $tab"
