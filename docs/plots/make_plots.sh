#!/usr/bin/env bash
# Makes the committed PNG plots of docs/plots/ from the runs that signoff left in build/.
# Each plot's title names its run (bench, corner, source). Run `make loop CORNER=typ` and
# `make bench BENCH=vco CORNER=typ` first; this script only reads their tables.
#   lock_typ.png    phase error at each reference sampling instant against the time from the
#                   detector's enable, transistor loop at typ (schematic), from the loop bench's
#                   lock_traj.txt (unwrapped error); the title names the run folder (LOCK_RUN)
#                   and the command that makes it
#   tuning_typ.png  oscillator frequency against ctl for every band at typ (schematic), from the
#                   vco bench's tuning.txt (two points a band, ctl 0.2 and 1.0 V, with the sampler
#                   clocked at fref; TUNE_RUN names another run folder)
# `make_plots.sh lock` makes lock_typ.png alone (it then needs no vco run).
set -euo pipefail
only=${1:-all}
case "$only" in all|lock) ;; *) echo "make_plots: unknown plot '$only' (all or lock)" >&2; exit 2;; esac
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "make_plots: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 2; }
out=docs/plots
lockrun=${LOCK_RUN:-build/signoff/nossclk.sim.loop/spec/loop/typ}
lock=$lockrun/lock_traj.txt
tunerun=${TUNE_RUN:-build/signoff/nossclk.sim.vco/spec/vco/typ}
tune=$tunerun/tuning.txt
[ -s "$lock" ] || { echo "make_plots: $lock is missing: run make loop CORNER=typ" >&2; exit 2; }
[ "$only" = lock ] || [ -s "$tune" ] || { echo "make_plots: $tune is missing: run make bench BENCH=vco CORNER=typ" >&2; exit 2; }
toff=$(awk '$2 == "t_off_s" && $3 == "=" { print $4 }' "$lock")
tdiv=$(awk '$2 == "t_div_s" && $3 == "=" { print $4 }' "$lock")
start=$(awk '$2 == "start_err_ps" && $3 == "=" { print $4 }' "$lock")
[ -n "$toff" ] && [ -n "$tdiv" ] && [ -n "$start" ] || { echo "make_plots: $lock has no t_off_s or start_err_ps line" >&2; exit 2; }

gnuplot <<GP
set terminal pngcairo size 720,420 font ",10"
set output "$out/lock_typ.png"
set title "Lock, transistor loop (schematic), typ\nsignoff sim signoff/nossclk.toml loop --corner typ: $lockrun" font ",9"
set xlabel "time after the detector's enable (ns)"
set ylabel "phase error at the sampling instant (ps, unwrapped)"
set grid
set arrow from graph 0, first 3 to graph 1, first 3 nohead dt 2 lc rgb "red"
set arrow from graph 0, first -3 to graph 1, first -3 nohead dt 2 lc rgb "red"
set arrow from first $toff*1e9, graph 0 to first $toff*1e9, graph 1 nohead dt 3 lc rgb "gray40"
set label "fll_en falls" at first $toff*1e9, graph 0.12 offset 0.5,0 noenhanced
set arrow from first $tdiv*1e9, graph 0 to first $tdiv*1e9, graph 1 nohead dt 3 lc rgb "gray40"
set label "div_en falls" at first $tdiv*1e9, graph 0.06 offset 0.5,0 noenhanced
set key top right
plot "$lock" every ::1 using (\$1*1e9):2 with linespoints pt 7 ps 0.5 lw 1.5 title sprintf("error from %.2f ps (limit +-3 ps dashed)", $start)
GP

[ "$only" = lock ] && { ls -la "$out/lock_typ.png"; exit 0; }

gnuplot <<GP
set terminal pngcairo size 720,480 font ",10"
set output "$out/tuning_typ.png"
set title "Oscillator tuning, typ (schematic, sampler clocked): signoff sim signoff/nossclk.toml vco --corner typ"
set xlabel "ctl (V)"
set ylabel "frequency (GHz)"
set grid
set key off
set object 1 rect from graph 0, first 9.8 to graph 1, first 10.2 fc rgb "#e0f0e0" behind
plot for [b=0:15] "$tune" every ::1 using (\$1==b ? \$2 : 1/0):3 with linespoints pt 7 ps 0.4 lw 1.2
GP
ls -la "$out"/*.png
