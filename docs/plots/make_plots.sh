#!/usr/bin/env bash
# Makes the committed PNG plots of docs/plots/:
#   lock_C.png    for each corner C of typ, slow and fast: phase error at each reference sampling
#                 instant against the time from the detector's enable, transistor loop at C, from
#                 the loop bench's lock_traj.txt of a whole signoff run (RUN/spec/loop/C; unwrapped
#                 error)
#   tuning_C.png  for each corner C: oscillator frequency against ctl for every band, from the
#                 tuning.txt of a run of the vco bench with every band, `signoff sim
#                 signoff/nossclk.toml vco --corner C --at all=1 --out DIR` (DIR/spec/vco/C_all_1.0:
#                 two points a band, ctl 0.2 and 1.0 V, with the sampler clocked at fref). A
#                 whole signoff run (all = 0) runs only the bands that the rows read: not these.
#   phase_noise.png   docs/plots/phase_noise.sh, the model's estimate, on the committed copy of
#                 typ's block runs, tests/cases/model/params_typ.txt (tests/cases/model/snapshot.sh;
#                 its first line names the run); NOISE_PARAMS gives another, such as a run's own
#                 RUN/spec/model/typ/params.txt. A file of block runs before the reference noise
#                 fold (noise_ref_s2_hz) fails before anything is drawn
# Read from the environment:
#   PLOTS     which to draw: words lock, tuning, noise (default all three)
#   RUN       the whole signoff run for lock (default build/signoff/nossclk, the last
#             `signoff run signoff/nossclk.toml`); RUN_NAME, the words that name it in the titles
#             (default the folder)
#   VCO_RUN   the all-band vco runs' DIRs, in any order, together holding each corner once (default
#             'build/vco_all_typ build/vco_all_slow build/vco_all_fast'); VCO_RUN_NAME, words added
#             to the titles after the command (default '--out DIR')
#   OUT       the folder of the lock and tuning PNGs (default docs/plots; noise only there)
#   CHECK=1   checks the inputs and prints what each plot would be drawn from, draws nothing (no
#             gnuplot needed; tests/plots/run_tests.sh)
# A tuning plot is drawn only from a run in which every band 0 to 15 ran whole: vco_mode.txt says
# all 1, runs.txt has each band at level 2, tuning.txt has each band's two points (ctl near 0.2 and
# near 1.0 V) and nothing else, and the bench's post ended well (post.log holds figures alone, to
# drift_mhz, which it prints last with all = 1; values.csv has its three rows at C all=1.0). The
# titles name the cells that the run simulated extracted, from its cells.spice. A missing folder,
# table or line, a DIR with no such run, a corner run twice or not at all fails (exit 2) before
# anything is drawn: nothing is drawn from a partial run.
set -euo pipefail
cd "$(dirname "$0")/../.."
fail() { echo "make_plots: $*" >&2; exit 2; }
plots=${PLOTS:-lock tuning noise}
for p in $plots; do
  case $p in lock|tuning|noise) ;; *) fail "PLOTS: unknown plot '$p' (lock, tuning, noise)";; esac
done
want() { [[ " $plots " == *" $1 "* ]]; }
corners="typ slow fast"
out=${OUT:-docs/plots}
check=${CHECK:-0}
[ "$check" = 0 ] || [ "$check" = 1 ] || fail "CHECK is 0 or 1, not '$check'"
if want noise && [ "$out" != docs/plots ]; then fail "the noise plot goes to docs/plots only (OUT=$out)"; fi

# the all-band vco run of corner $1 among the folders of VCO_RUN (set by the check below)
declare -A tunedir
declare -A tunecells
# check_vco DIR C: DIR/spec/vco/C_all_1.0 holds a finished run of the vco bench with every band
check_vco() {
  local d=$1 c=$2 w=$1/spec/vco/$2_all_1.0 f msg
  for f in vco_mode.txt runs.txt tuning.txt cells.spice; do
    [ -s "$w/$f" ] || fail "$w/$f is missing"
  done
  awk '$1 == "all" { a = $2 } END { exit !(a == "1") }' "$w/vco_mode.txt" \
    || fail "$w/vco_mode.txt does not say 'all 1': not a run with every band"
  # every band run whole (level 2), nothing else in runs.txt
  msg=$(awk 'NR == 1 { if ($0 != "band level") bad = "its header is \"" $0 "\""; next }
       !($1 ~ /^([0-9]|1[0-5])$/ && ($2 == "1" || $2 == "2") && NF == 2) { bad = "line \"" $0 "\" is garbled"; next }
       { if ($2 > lev[$1]) lev[$1] = $2 }
       END { if (bad == "") for (b = 0; b < 16; b++) if (lev[b] != 2) { bad = "band " b " was not run whole"; break }
             if (bad != "") { print bad; exit 1 } }' "$w/runs.txt") || fail "$w/runs.txt: $msg"
  # each band's two points, W1 (ctl near 0.2 V) and W2 (near 1.0 V), numbers, nothing else
  msg=$(awk 'NR == 1 { if ($0 != "band ctl_v f_ghz amp_v") bad = "its header is \"" $0 "\""; next }
       !(NF == 4 && $1 ~ /^([0-9]|1[0-5])$/ && $2 ~ /^[-+0-9.eE]+$/ && $3 ~ /^[-+0-9.eE]+$/ && $4 ~ /^[-+0-9.eE]+$/) { bad = "line \"" $0 "\" is garbled"; next }
       $3 < 5 || $3 > 15 { bad = "band " $1 " at " $3 " GHz"; next }
       $2 > 0.15 && $2 < 0.25 { w1[$1]++; next }
       $2 > 0.95 && $2 < 1.05 { w2[$1]++; next }
       { bad = "band " $1 " has a point at ctl " $2 " V" }
       END { if (bad == "") for (b = 0; b < 16; b++) if (w1[b] != 1 || w2[b] != 1) { bad = "band " b " has " w1[b] + 0 " points near 0.2 V and " w2[b] + 0 " near 1.0 V"; break }
             if (bad != "") { print bad; exit 1 } }' "$w/tuning.txt") || fail "$w/tuning.txt: $msg"
  # the post ended well: its log is figures alone, to the last one it prints with all = 1
  # (drift_mhz), and signoff's values.csv has the three rows that it measures at C all=1.0
  [ -s "$w/post.log" ] || fail "$w/post.log is missing: the bench's post did not run"
  msg=$(awk '!/^[a-z_0-9]+ = [-+0-9.eE]+$/ { bad = "line \"" $0 "\""; exit } { got[$1] = 1 }
       END { if (bad == "") { if (!got["overlap_all_pct"]) bad = "no overlap_all_pct"; else if (!got["drift_mhz"]) bad = "no drift_mhz" }
             if (bad != "") { print bad; exit 1 } }' "$w/post.log") || fail "$w/post.log: $msg: the post did not end well"
  [ -s "$d/spec/values.csv" ] || fail "$d/spec/values.csv is missing: the run did not finish"
  for r in band_low band_high band_overlap; do
    awk -F, -v r="$r" -v c="$c all=1.0" '$1 == r && $2 == c && $3 ~ /^[-+0-9.eE]+$/ { f = 1 } END { exit !f }' "$d/spec/values.csv" \
      || fail "$d/spec/values.csv has no figure of row $r at $c all=1.0"
  done
  # which cells were simulated extracted (signoff puts '* NAME, extracted by ...' before each)
  tunecells[$c]=$(awk '$1 == "*" && $3 == "extracted" && $4 == "by" { sub(/,$/, "", $2); s = s (s == "" ? "" : ", ") $2 } END { print s }' "$w/cells.spice")
  [ -z "${tunedir[$c]:-}" ] || fail "two all-band vco runs at $c: ${tunedir[$c]} and $w"
  tunedir[$c]=$w
}

if want lock; then
  run=${RUN:-build/signoff/nossclk}
  name=${RUN_NAME:-$run}
  declare -A lockcells
  for c in $corners; do
    lock=$run/spec/loop/$c/lock_traj.txt
    [ -s "$lock" ] || fail "$lock is missing"
    [ -s "$run/spec/loop/$c/cells.spice" ] || fail "$run/spec/loop/$c/cells.spice is missing (which cells the loop simulated extracted)"
    lockcells[$c]=$(awk '$1 == "*" && $3 == "extracted" && $4 == "by" { sub(/,$/, "", $2); s = s (s == "" ? "" : ", ") $2 } END { print s }' "$run/spec/loop/$c/cells.spice")
  done
fi
if want noise; then
  # the model's phase noise on the committed copy of typ's block runs, or NOISE_PARAMS
  nparams=${NOISE_PARAMS:-tests/cases/model/params_typ.txt}
  [ -s "$nparams" ] || fail "$nparams is missing (NOISE_PARAMS: a params.txt of the model bench, or a copy of one)"
  grep -qE '^noise_ref_s2 ' "$nparams" ||
    fail "$nparams has no noise_ref_s2: block runs before the reference noise fold, which nossclk_model run refuses"
fi
if want tuning; then
  vco_runs=${VCO_RUN:-build/vco_all_typ build/vco_all_slow build/vco_all_fast}
  for d in $vco_runs; do
    [ -d "$d/spec/vco" ] || fail "$d/spec/vco is missing: VCO_RUN names the --out folders of 'signoff sim signoff/nossclk.toml vco --corner C --at all=1'"
    n=0
    for c in $corners; do
      [ -d "$d/spec/vco/${c}_all_1.0" ] || continue
      check_vco "$d" "$c"; n=$((n + 1))
    done
    [ "$n" -gt 0 ] || fail "$d holds no run of the vco bench with all=1 (spec/vco/C_all_1.0) at typ, slow or fast"
  done
  for c in $corners; do
    [ -n "${tunedir[$c]:-}" ] || fail "no all-band vco run at $c in VCO_RUN ($vco_runs)"
  done
fi

if [ "$check" = 1 ]; then
  if want lock; then for c in $corners; do echo "lock_$c: $run/spec/loop/$c/lock_traj.txt"; done; fi
  if want tuning; then
    for c in $corners; do echo "tuning_$c: ${tunedir[$c]}/tuning.txt (extracted: ${tunecells[$c]:-none})"; done
  fi
  if want noise; then echo "phase_noise: docs/plots/phase_noise.sh $nparams"; fi
  exit 0
fi
command -v gnuplot >/dev/null || fail "gnuplot is not installed (apt-get install gnuplot-nox)"
mkdir -p "$out"

if want lock; then
  for c in $corners; do
    lock=$run/spec/loop/$c/lock_traj.txt
    toff=$(awk '$2 == "t_off_s" && $3 == "=" { print $4 }' "$lock")
    tdiv=$(awk '$2 == "t_div_s" && $3 == "=" { print $4 }' "$lock")
    start=$(awk '$2 == "start_err_ps" && $3 == "=" { print $4 }' "$lock")
    [ -n "$toff" ] && [ -n "$tdiv" ] && [ -n "$start" ] || fail "$lock has no t_off_s, t_div_s or start_err_ps line"
    if [ -n "${lockcells[$c]}" ]; then lwhat="${lockcells[$c]} extracted, the other cells schematic"; else lwhat="schematic"; fi
    gnuplot <<GP
set terminal pngcairo size 720,420 font ",10"
set output "$out/lock_$c.png"
set title "Lock, transistor loop ($lwhat), $c\nloop bench of $name" font ",9" noenhanced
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
  done
fi

if want tuning; then
  for c in $corners; do
    tune=${tunedir[$c]}/tuning.txt
    ext=${tunecells[$c]}
    vname=${VCO_RUN_NAME:---out ${tunedir[$c]%/spec/vco/*}}
    if [ -n "$ext" ]; then what="$ext extracted, the other cells schematic"; else what="schematic"; fi
    gnuplot <<GP
set terminal pngcairo size 720,480 font ",10"
set output "$out/tuning_$c.png"
set title "Oscillator tuning, $c, every band ($what; sampler clocked)\nsignoff sim signoff/nossclk.toml vco --corner $c --at all=1 $vname" font ",9" noenhanced
set xlabel "ctl (V); each band's two measured points (ctl 0.2 and 1.0 V) joined by a straight line" font ",9"
set ylabel "frequency (GHz)"
set xrange [0.1:1.12]
set grid
set key off
set object 1 rect from graph 0, first 9.8 to graph 1, first 10.2 fc rgb "#e0f0e0" behind
set label 1 "band" at graph 0.995, graph 1.025 right font ",8"
plot for [b=0:15] "$tune" every ::1 using (\$1==b ? \$2 : 1/0):3 with linespoints pt 7 ps 0.4 lw 1.2, \
     "$tune" every ::1 using (\$2 > 0.6 ? \$2 : 1/0):3:(sprintf("%d", \$1)) with labels left offset 0.6,0 font ",8"
GP
  done
fi

if want noise; then bash docs/plots/phase_noise.sh "$nparams"; fi
ls -la "$out"/*.png
