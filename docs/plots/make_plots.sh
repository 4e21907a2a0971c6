#!/usr/bin/env bash
# Makes the committed PNG plots of docs/plots/ from a whole signoff run's folders: for each corner
# C of typ, slow and fast (schematic),
#   lock_C.png    phase error at each reference sampling instant against the time from the
#                 detector's enable, transistor loop at C, from the loop bench's lock_traj.txt
#                 (RUN/spec/loop/C; unwrapped error)
#   tuning_C.png  oscillator frequency against ctl for every band at C, from the vco bench's
#                 tuning.txt (RUN/spec/vco/C: two points a band, ctl 0.2 and 1.0 V, with the
#                 sampler clocked at fref)
# and phase_noise.png (docs/plots/phase_noise.sh, the model's estimate). RUN (default
# build/signoff/nossclk, the last `signoff run signoff/nossclk.toml`) and RUN_NAME (the words that
# name that run in every title, default the folder) are read from the environment.
# Any missing table or line fails; nothing is drawn from a partial run.
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "make_plots: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 2; }
run=${RUN:-build/signoff/nossclk}
name=${RUN_NAME:-$run}
out=docs/plots
for c in typ slow fast; do
  lock=$run/spec/loop/$c/lock_traj.txt
  tune=$run/spec/vco/$c/tuning.txt
  [ -s "$lock" ] || { echo "make_plots: $lock is missing" >&2; exit 2; }
  [ -s "$tune" ] || { echo "make_plots: $tune is missing" >&2; exit 2; }
  toff=$(awk '$2 == "t_off_s" && $3 == "=" { print $4 }' "$lock")
  tdiv=$(awk '$2 == "t_div_s" && $3 == "=" { print $4 }' "$lock")
  start=$(awk '$2 == "start_err_ps" && $3 == "=" { print $4 }' "$lock")
  [ -n "$toff" ] && [ -n "$tdiv" ] && [ -n "$start" ] || { echo "make_plots: $lock has no t_off_s, t_div_s or start_err_ps line" >&2; exit 2; }
  gnuplot <<GP
set terminal pngcairo size 720,420 font ",10"
set output "$out/lock_$c.png"
set title "Lock, transistor loop (schematic), $c\nloop bench of $name" font ",9" noenhanced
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
  gnuplot <<GP
set terminal pngcairo size 720,480 font ",10"
set output "$out/tuning_$c.png"
set title "Oscillator tuning, $c (schematic, sampler clocked)\nvco bench of $name" font ",9" noenhanced
set xlabel "ctl (V)"
set ylabel "frequency (GHz)"
set grid
set key off
set object 1 rect from graph 0, first 9.8 to graph 1, first 10.2 fc rgb "#e0f0e0" behind
plot for [b=0:15] "$tune" every ::1 using (\$1==b ? \$2 : 1/0):3 with linespoints pt 7 ps 0.4 lw 1.2
GP
done
bash docs/plots/phase_noise.sh
ls -la "$out"/*.png
