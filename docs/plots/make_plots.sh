#!/usr/bin/env bash
# Makes the committed PNG plots of docs/plots/ from the runs that signoff left in build/.
# Each plot's title names its run (bench, corner, source). Run `make loop CORNER=typ` and
# `make bench BENCH=vco CORNER=typ` first; this script only reads their tables.
#   lock_typ.png    phase error at each reference sampling instant against time, transistor loop
#                   at typ (schematic), from the loop bench's lock_err.txt (LOCK_RUN names another
#                   run folder; the title must then be changed to name that run)
#   tuning_typ.png  oscillator frequency against ctl for every band at typ (schematic), from the
#                   vco bench's tuning.txt
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "make_plots: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 2; }
out=docs/plots
lock=${LOCK_RUN:-build/signoff/nossclk.sim.loop/spec/loop/typ}/lock_err.txt
tune=build/signoff/nossclk.sim.vco/spec/vco/typ/tuning.txt
[ -s "$lock" ] || { echo "make_plots: $lock is missing: run make loop CORNER=typ" >&2; exit 2; }
[ -s "$tune" ] || { echo "make_plots: $tune is missing: run make bench BENCH=vco CORNER=typ" >&2; exit 2; }

ten=$(sed -n 's/.* ten=\([0-9.e+-]*\).*/\1/p' "$(dirname "$lock")/lock.sp" | head -1)
[ -n "$ten" ] || { echo "make_plots: no ten= in the lock pass's deck" >&2; exit 2; }
gnuplot <<GP
set terminal pngcairo size 720,420 font ",10"
set output "$out/lock_typ.png"
set title "Lock transient, transistor loop (schematic), typ: signoff sim loop --corner typ, band 8, detector enabled at 12 ns"
set xlabel "time after the enable (ns)"
set ylabel "phase error at the sampling instant (ps)"
set grid
set yrange [-12:12]
set arrow from graph 0, first 3 to graph 1, first 3 nohead dt 2 lc rgb "red"
set arrow from graph 0, first -3 to graph 1, first -3 nohead dt 2 lc rgb "red"
plot "$lock" every ::1 using ((\$1-$ten)*1e9):2 with linespoints pt 7 ps 0.5 lw 1.5 title "error (limit +-3 ps dashed)"
GP

gnuplot <<GP
set terminal pngcairo size 720,480 font ",10"
set output "$out/tuning_typ.png"
set title "Oscillator tuning, every band (schematic), corner typ: signoff sim vco --corner typ"
set xlabel "ctl (V)"
set ylabel "frequency (GHz)"
set grid
set key off
set object 1 rect from graph 0, first 9.8 to graph 1, first 10.2 fc rgb "#e0f0e0" behind
plot for [b=0:15] "$tune" every ::1 using (\$1==b ? \$2 : 1/0):3 with linespoints pt 7 ps 0.4 lw 1.2
GP
ls -la "$out"/*.png
