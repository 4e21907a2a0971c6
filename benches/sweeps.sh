#!/usr/bin/env bash
# sweeps: nossclk's long runs (make sweeps), never run by CI. Each part runs its simulations through
# `signoff sim` (so every block comes from signoff's netlist at the corner, as in CI), then writes
# its record in docs/sweeps/ with the date, the commit, the commands, the time taken and every run
# that failed. The records are generated: this script writes them, and each says so.
#
#   bash benches/sweeps.sh mismatch [CORNER ...]     sspd and outbuf benches, SWEEP_SAMPLES (100)
#                                                    mismatch samples a corner (default typ slow fast;
#                                                    SWEEP_BENCHES=outbuf runs one of the two)
#   bash benches/sweeps.sh temperature [PROC ...]    the model bench (the block runs of
#                                                    benches/blockruns.sh, then the C++ model) at
#                                                    -40 to 125 C in five steps of 33 C, at each
#                                                    process corner at nominal supplies (default
#                                                    typ ss_nom ff_nom fs_nom sf_nom:
#                                                    sweeps/nossclk_sweeps.toml; SWEEP_TEMPS=26
#                                                    runs some of the six, commas between them)
#   bash benches/sweeps.sh draws [CORNER ...]        the model's cold start and its trimmed loop over
#                                                    the mismatch samples of the sampler and pump (the
#                                                    mismatch part's sspd runs at that corner): one
#                                                    model run a sample (below)
#                                                    (SWEEP_NOMINAL=DIR: the block runs of an earlier
#                                                    model bench run, DIR/spec/model/CORNER, in place
#                                                    of a new one; SWEEP_NOMINAL_RUN, words naming
#                                                    that run, its command and commit, for the record)
#   bash benches/sweeps.sh crossings [SET ...]       the model bench at each crossing of the MOS
#                                                    process (tt, ss, ff), both supplies at their low
#                                                    or high ends (lv, hv) and the temperature's ends
#                                                    (cold -40 C, hot 125 C): the twelve sets
#                                                    tt_lv_cold to ff_hv_hot of sweeps/nossclk_sweeps.toml
#                                                    (default all twelve); typ, slow and fast run the
#                                                    specification's corners of signoff/nossclk.toml
#                                                    into the same record. Each set has its own run
#                                                    folder, so several can run side by side (each
#                                                    with SWEEP_JOBS=1); the record adds the model's
#                                                    trim table (nossclk_model trim) of each set
#   bash benches/sweeps.sh report PART               only the record of a part, from its run folders
# A part run at some corners writes its record for all of them: those not run say so.
#
# Run folders: build/sweeps/PART/... (never committed). A part whose run folder already holds a
# finished run of the same command that exited 0 is not run again (delete the folder to rerun it). SWEEP_JOBS
# (default: the machine's cores) is the -j of signoff sim: one ngspice thread a run, never more
# runs at once than cores. Nothing here judges a row: a sweep is a record, not a sign-off.
#
# The draws. The sspd bench gives, for each mismatch sample k, the static phase error pe_k (the zero
# of the pump's charge with the phase held, ps) and the detector gain kss_k (uA/rad). The model's
# detector is kss(ctl) sin(theta) + ioff(ctl) (model/PARAMS.md, kss), whose zero is
# theta0 = -ioff/kss. Draw k takes the corner's own block runs (the model bench at that corner,
# without mismatch) and moves every kss and kss_acq row (both codes' tables) the same way: kss
# scaled by kss_k / mean(kss), and the zero moved by pe_k - mean(pe) (ps of the oscillator's period
# at 32 fref). The other block figures
# stay at the corner's nominal values: no other block run is made under mismatch here, and the
# record says so.
set -euo pipefail
main() {
ROOT=$(pwd)
[ -f "$ROOT/benches/sweeps.sh" ] || { echo "sweeps: run it from the project's root" >&2; exit 2; }
CONFIG=signoff/nossclk.toml
SWCONFIG=sweeps/nossclk_sweeps.toml
OUT=${SWEEP_OUT:-$ROOT/build/sweeps}
DOC=${SWEEP_DOC:-$ROOT/docs/sweeps}
JOBS=${SWEEP_JOBS:-$(nproc)}
SAMPLES=${SWEEP_SAMPLES:-100}
TEMPS=${SWEEP_TEMPS:--40,-7,26,59,92,125}
MODEL=$ROOT/build/model/nossclk_model
CORNERS="typ slow fast"
PROCS="typ ss_nom ff_nom fs_nom sf_nom"
XSETS="tt_lv_cold tt_lv_hot tt_hv_cold tt_hv_hot ss_lv_cold ss_lv_hot ss_hv_cold ss_hv_hot ff_lv_cold ff_lv_hot ff_hv_cold ff_hv_hot"
mkdir -p "$OUT" "$DOC"
command -v signoff > /dev/null || { echo "sweeps: no signoff command" >&2; exit 2; }
COMMIT=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
DIRTY=$(git status --porcelain 2>/dev/null | grep -v '^??' | grep -c . || true)
[ "$DIRTY" = 0 ] || COMMIT="$COMMIT (with uncommitted changes)"

part=${1:-}
[ -n "$part" ] || { echo "usage: bash benches/sweeps.sh mismatch|temperature|draws|crossings|report ..." >&2; exit 2; }
shift
case $part in
  mismatch) run_mismatch "${*:-$CORNERS}" ;;
  temperature) run_temperature "${*:-$PROCS}" ;;
  draws) run_draws "${*:-$CORNERS}" ;;
  crossings) run_crossings "${*:-$XSETS}" ;;
  report)
    p=${1:-}; shift || true
    case $p in
      mismatch) report_mismatch ;;
      temperature) report_temperature ;;
      draws) report_draws ;;
      crossings) report_crossings ;;
      *) echo "sweeps: report mismatch|temperature|draws|crossings" >&2; exit 2 ;;
    esac ;;
  *) echo "sweeps: unknown part '$part'" >&2; exit 2 ;;
esac
}

# ---- helpers ----
now() { date -u '+%Y-%m-%d %H:%M UTC'; }
# sim LABEL FOLDER ARGS...: signoff sim into FOLDER (emptied by signoff), with its own log, wall time
# and CPU time (user + system of it and its children) in FOLDER.time; a finished folder is kept
sim() {
  local label=$1 dir=$2; shift 2
  local cmd="signoff sim $*  -j $JOBS --out ${dir#"$ROOT"/}"
  if [ -f "$dir.done" ] && [ "$(cat "$dir.cmd" 2>/dev/null)" = "$cmd" ] && [ "$(tval "$dir" exit)" = 0 ]; then
    echo "sweeps: $label: kept the finished run in ${dir#"$ROOT"/}"; return 0
  fi
  rm -f "$dir.done"; echo "$cmd" > "$dir.cmd"
  echo "sweeps: $label: $cmd"
  local t0 rc=0
  t0=$(date +%s)
  # GNU time writes "Command exited with non-zero status N" before its figures where the command failed
  # shellcheck disable=SC2086
  /usr/bin/time -f '%U %S' -o "$dir.cpu" signoff sim "$@" -j "$JOBS" --out "$dir" > "$dir.log" 2>&1 || rc=$?
  echo "wall_s $(( $(date +%s) - t0 ))" > "$dir.time"
  awk 'NF == 2 && $1 ~ /^[0-9.]+$/ { printf "core_min %.1f\n", ($1 + $2) / 60 }' "$dir.cpu" >> "$dir.time"
  echo "exit $rc" >> "$dir.time"
  echo "date $(now)" >> "$dir.time"
  echo "commit $COMMIT" >> "$dir.time"
  touch "$dir.done"
  echo "sweeps: $label: exit $rc after $(awk '$1 == "wall_s" { print $2 }' "$dir.time") s"
}
tval() { awk -v k="$2" '$1 == k { $1 = ""; sub(/^ /, ""); print; f = 1 } END { exit !f }' "$1.time" 2>/dev/null || echo "?"; }
# fig FILE NAME: the last 'NAME = number' in FILE, or nothing
fig() { awk -v n="$2" '$1 == n && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { v = $3 } END { if (v != "") print v }' "$1" 2>/dev/null || true; }
# fig_cells R FIGS: a table cell for each figure of FIGS of the bench folder R, from its command.log,
# else its blockruns.log; 'none' where neither gives it
fig_cells() {
  local x v
  for x in $2; do v=$(fig "$1/command.log" "$x"); [ -n "$v" ] || v=$(fig "$1/blockruns.log" "$x"); printf ' %s |' "${v:-none}"; done
}
# bench_cause R: the last line of the bench folder R's command.log that names a failure (the lines of
# benches/model.sh and benches/blockruns.sh, or an error), or nothing
bench_cause() { grep -h -E 'blockruns:|model:|error|Error' "$1/command.log" 2>/dev/null | tail -n 1 | cut -c1-300 || true; }
# stats: min, max, mean, sigma (n - 1) and n of the numbers on stdin, one a line
stats() { awk 'NF { x = $1 + 0; n++; s += x; ss += x * x; if (n == 1 || x < lo) lo = x; if (n == 1 || x > hi) hi = x }
  END { if (n == 0) { print "- - - - 0"; exit } m = s / n; v = (n > 1) ? (ss - n * m * m) / (n - 1) : 0; if (v < 0) v = 0
        printf "%.4g %.4g %.4g %.4g %d\n", lo, hi, m, sqrt(v), n }'; }
header() { # FILE TITLE
  {
    echo "# $2"
    echo
    echo "Generated by benches/sweeps.sh (make sweeps) on $(now) from the run folders named below;"
    echo "do not edit: run it again. Schematic blocks, with the sampler and pump cell extracted, as in"
    echo "CI's runs. A sweep is a record, not a sign-off: no row is judged here."
    echo
  } > "$1"
}

# ---- mismatch ----
run_mismatch() {
  local c b
  for c in $1; do for b in ${SWEEP_BENCHES:-sspd outbuf}; do
    mkdir -p "$OUT/mismatch"
    sim "$b $c" "$OUT/mismatch/${b}_$c" "$CONFIG" "$b" --corner "$c" --samples "$SAMPLES"
  done; done
  report_mismatch
}
report_mismatch() {
  set -- "$CORNERS"
  local f=$DOC/mismatch.md c b d n
  header "$f" "Mismatch: the sampler and pump, and the output buffer"
  {
    echo "Each bench as CI runs it, with signoff's fixed-seed mismatch samples (sample k is CI's sample k"
    echo "where CI runs it: CI runs 10). Limits are the specification's rows static_phase_error"
    echo "(-3 to 3 ps) and duty_cycle (47 to 53 %)."
    echo
    echo "| Bench | Corner | Samples run | With a figure | Figure | Least | Greatest | Mean | Sigma | Outside the row | Wall s | Core-min | Commit, date |"
    echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    for c in $1; do for b in sspd outbuf; do
      d=$OUT/mismatch/${b}_$c
      if [ ! -d "$d" ]; then echo "| $b | $c | not run | | | | | | | | | | |"; continue; fi
      n=$(find "$d/spec/$b" -maxdepth 1 -name "${c}_sample_*" 2>/dev/null | wc -l)
      local name lo hi
      case $b in sspd) name=phase_err_ps; lo=-3; hi=3 ;; outbuf) name=duty_pct; lo=47; hi=53 ;; esac
      local vals st out
      vals=$(for s in "$d"/spec/"$b"/"$c"_sample_*; do fig "$s/post.log" "$name"; done)
      st=$(printf '%s\n' "$vals" | stats)
      out=$(printf '%s\n' "$vals" | awk -v lo="$lo" -v hi="$hi" 'NF && ($1 < lo || $1 > hi) { k++ } END { print k + 0 }')
      read -r a1 a2 a3 a4 a5 <<< "$st"
      echo "| $b | $c | $n | $a5 | $name | $a1 | $a2 | $a3 | $a4 | $out | $(tval "$d" wall_s) | $(tval "$d" core_min) | $(tval "$d" commit), $(tval "$d" date) |"
      if [ "$b" = sspd ]; then
        st=$(for s in "$d"/spec/"$b"/"$c"_sample_*; do fig "$s/post.log" kss_ua_per_rad; done | stats)
        read -r a1 a2 a3 a4 a5 <<< "$st"
        echo "| $b | $c | $n | $a5 | kss_ua_per_rad | $a1 | $a2 | $a3 | $a4 | | | | |"
      fi
    done; done
    echo
    echo "Runs that gave no figure, and each sweep that did not exit 0 (the last lines of its signoff sim log name the cause: exit 1 where a row missed):"
    echo
    local none=1
    for c in $1; do for b in sspd outbuf; do
      d=$OUT/mismatch/${b}_$c
      [ -d "$d" ] || continue
      case $b in sspd) name=phase_err_ps ;; outbuf) name=duty_pct ;; esac
      for s in "$d"/spec/"$b"/"$c"_sample_*; do
        [ -d "$s" ] || continue
        [ -n "$(fig "$s/post.log" "$name")" ] && continue
        none=0
        if [ -f "$d.done" ] && [ "$(tval "$d" exit)" -lt 128 ]; then
          echo "- $b $c ${s##*/}: $(tail -n 3 "$s/post.log" "$s/run.log" 2>/dev/null | grep -v '^==>' | grep . | tail -n 1 | cut -c1-200)"
        else
          echo "- $b $c ${s##*/}: no figure, and the sweep did not finish (the run was stopped with it, or was still running)"
        fi
      done
      [ -f "$d.done" ] || { none=0; echo "- $b $c: signoff sim did not finish (stopped, or still running when this was written)"; continue; }
      if [ "$(tval "$d" exit)" -ge 128 ]; then
        none=0; echo "- $b $c: the sweep was stopped (signoff sim ended by signal $(( $(tval "$d" exit) - 128 )) after $(tval "$d" wall_s) s): the runs without a figure above were stopped with it"
      elif [ "$(tval "$d" exit)" != 0 ]; then
        none=0; echo "- $b $c: signoff sim exited $(tval "$d" exit): $(tail -n 2 "$d.log" | tr '\n' ' ' | cut -c1-300)"
      fi
    done; done
    [ $none = 0 ] || echo "- none"
    echo
    echo "Per sample (the figure of each run folder, by sample number):"
    echo
    for c in $1; do for b in sspd outbuf; do
      d=$OUT/mismatch/${b}_$c
      [ -d "$d" ] || continue
      case $b in sspd) name=phase_err_ps ;; outbuf) name=duty_pct ;; esac
      echo "- $b $c $name: $(for s in $(find "$d/spec/$b" -maxdepth 1 -name "${c}_sample_*" 2>/dev/null | awk '{ k = $0; sub(/.*_sample_/, "", k); print k, $0 }' | sort -n | cut -d' ' -f2); do v=$(fig "$s/post.log" "$name"); printf '%s ' "${v:-none}"; done)"
    done; done
  } >> "$f"
  echo "sweeps: wrote ${f#"$ROOT"/}"
}

# ---- temperature ----
TFIGS="char_core_min lock_band lock_ctl_v tank_amp_v lock_us bank_code ptrim_code kvco_mhz_per_v kd_ua_per_rad tau_ps bw_mhz pm_deg tail_err_ps jitter_ps"
run_temperature() {
  local p
  mkdir -p "$OUT/temperature"
  for p in $1; do
    sim "model $p" "$OUT/temperature/$p" "$SWCONFIG" model --corner "$p" --at "temp=$TEMPS"
  done
  report_temperature
}
# A record's rows of a process corner (of the crossings: of a set) whose run folder is gone (a new
# machine keeps no build/) are carried from the record written before, marked so; a corner with a
# run folder is written anew.
# earlier_rows KEY [COL]: the table rows of KEY in the earlier record ($EARLIER), but those whose
# column COL (default 2, the first after the key) says 'not run'; earlier_runs KEY: its run lines.
earlier_rows() { [ -f "$EARLIER" ] && awk -v k="$1" -v c="${2:-2}" -F' [|] ' '$1 == "| " k && $c != "not run |" && $c !~ /^not run/' "$EARLIER" || true; }
earlier_runs() {
  [ -f "$EARLIER" ] || return 0
  awk -v k="$1" 'index($0, "- " k ": ") == 1 && $0 !~ /: not run$/ { on = 1; print; next }
                 on && /^  - / { print; next } { on = 0 }' "$EARLIER"
}
# run_lines KEY DIR: the record's lines of the run of KEY in the run folder DIR: its command, exit,
# wall time, core-minutes, commit and date, and the rows that signoff sim says missed; for a run
# folder that is gone, the earlier record's lines, marked as carried, or 'not run'
run_lines() {
  local k=$1 d=$2 rows
  if [ ! -d "$d" ]; then
    rows=$(earlier_runs "$k")
    if [ -n "$rows" ]; then
      echo "$rows" | sed '1{/(carried from the earlier record/!s/$/ (carried from the earlier record: its run folder is not on this machine)/}'
    else echo "- $k: not run"; fi
    return 0
  fi
  [ -f "$d.done" ] || echo "- $k: signoff sim did not finish (stopped, or still running when this was written)"
  echo "- $k: \`$(cat "$d.cmd")\`, exit $(tval "$d" exit), $(tval "$d" wall_s) s, $(tval "$d" core_min) core-min, commit $(tval "$d" commit), $(tval "$d" date)"
  # signoff sim exits 1 where a row of the specification misses at the corner: its own lines say
  # which (signoff sim is no sign-off, at any corner)
  grep -h '^row .*, missed' "$d.log" 2>/dev/null | sort -u | sed 's/^/  - signoff sim: /' || true
}
report_temperature() {
  set -- "$PROCS"
  local f=$DOC/temperature.md p d t r rows
  EARLIER=$(mktemp); [ -f "$f" ] && cp "$f" "$EARLIER"
  header "$f" "Temperature: the model's block runs and the model, at each process corner"
  {
    echo "The model bench (benches/model.sh: the block runs of benches/blockruns.sh, then nossclk_model run)"
    echo "at -40 to 125 C in five steps of 33 C. typ is the specification's typical corner; the other"
    echo "process corners are sweeps/nossclk_sweeps.toml's, at vdd 1.2 V, vcc 1.5 V and fref 312.5 MHz."
    echo "A run that failed is listed with the cause its log gives. Figures: the block runs' char_core_min,"
    echo "lock_band, lock_ctl_v, tank_amp_v, and the model's cold start and trimmed loop (model/README.md)."
    echo
    printf '| Process | Temp C |'; for r in $TFIGS; do printf ' %s |' "$r"; done; echo
    printf '|---|---|'; for r in $TFIGS; do printf -- '---|'; done; echo
    for p in $1; do
      d=$OUT/temperature/$p
      if [ ! -d "$d" ]; then
        rows=$(earlier_rows "$p")
        if [ -n "$rows" ]; then echo "$rows"; else echo "| $p | not run |$(for r in $TFIGS; do printf ' |'; done)"; fi
        continue
      fi
      for t in -40.0 -7.0 26.0 59.0 92.0 125.0; do
        r=$d/spec/model/${p}_temp_$t
        if [ ! -f "$r/command.log" ]; then echo "| $p | $t | not run |$(for x in ${TFIGS#* }; do printf ' |'; done)"; continue; fi
        printf '| %s | %s |' "$p" "$t"; fig_cells "$r" "$TFIGS"; echo
      done
    done
    echo
    echo "Runs, and the runs that failed:"
    echo
    for p in $1; do
      d=$OUT/temperature/$p
      run_lines "$p" "$d"
      [ -d "$d" ] || continue
      for t in -40.0 -7.0 26.0 59.0 92.0 125.0; do
        r=$d/spec/model/${p}_temp_$t
        [ -d "$r" ] || continue
        [ -n "$(fig "$r/command.log" jitter_ps)" ] && continue
        if [ -f "$d.done" ]; then
          echo "  - $t C failed: $(bench_cause "$r")"
        else
          echo "  - $t C: no figures, and the sweep did not finish (stopped with it, or still running)"
        fi
      done
    done
  } >> "$f"
  rm -f "$EARLIER"
  echo "sweeps: wrote ${f#"$ROOT"/}"
}

# ---- draws ----
DFIGS="lock_us lock_phases_without_lock bank_code ptrim_code bw_mhz pm_deg tail_err_ps jitter_ps"
run_draws() {
  local c d m k s pe kss
  [ -x "$MODEL" ] || { echo "sweeps: $MODEL is not built (make)" >&2; exit 2; }
  for c in $1; do
    m=$OUT/mismatch/sspd_$c
    [ -f "$m.done" ] || { echo "sweeps: draws $c: no mismatch run of sspd at $c (bash benches/sweeps.sh mismatch $c first)" >&2; exit 1; }
    d=$OUT/draws/$c
    mkdir -p "$d"
    if [ -n "${SWEEP_NOMINAL:-}" ]; then
      # the block runs of a model bench run already made at this corner (e.g. a whole signoff run's
      # build/signoff/nossclk): its folder stands for the nominal run, and the record names it
      [ -s "$SWEEP_NOMINAL/spec/model/$c/params.txt" ] || { echo "sweeps: draws $c: no $SWEEP_NOMINAL/spec/model/$c/params.txt" >&2; exit 1; }
      rm -rf "$d/nominal"; ln -s "$(cd "$SWEEP_NOMINAL" && pwd)" "$d/nominal"
      # named by SWEEP_NOMINAL_RUN, never by its path (a path of this machine has no place in a record)
      echo "the model bench's block runs at $c of an earlier run (SWEEP_NOMINAL: ${SWEEP_NOMINAL_RUN:-a run folder not named}), not run here" > "$d/nominal.cmd"
      printf 'wall_s 0\ncore_min 0\nexit 0\ndate %s\ncommit %s\n' "$(now)" "$COMMIT" > "$d/nominal.time"
    else
      sim "model $c (nominal)" "$d/nominal" "$CONFIG" model --corner "$c"
    fi
    local P=$d/nominal/spec/model/$c/params.txt
    [ -s "$P" ] || { echo "sweeps: draws $c: the nominal model bench wrote no params.txt" >&2; continue; }
    # the samples' figures: k pe_ps kss_ua
    for s in "$m"/spec/sspd/"${c}"_sample_*; do
      k=${s##*_sample_}; pe=$(fig "$s/post.log" phase_err_ps); kss=$(fig "$s/post.log" kss_ua_per_rad)
      [ -n "$pe" ] && [ -n "$kss" ] && echo "$k $pe $kss"
    done | sort -n > "$d/samples.txt"
    [ -s "$d/samples.txt" ] || { echo "sweeps: draws $c: no sample with both figures" >&2; continue; }
    local fvco
    fvco=$(awk '$1 == "fref_hz" { printf "%.10g", 32 * $2 }' "$P")
    awk '{ n++; p += $2; q += $3 } END { printf "%.6g %.6g\n", p / n, q / n }' "$d/samples.txt" > "$d/means.txt"
    read -r mpe mkss < "$d/means.txt"
    rm -rf "$d/draw"; mkdir -p "$d/draw"
    while read -r k pe kss; do
      mkdir -p "$d/draw/$k"
      awk -v r="$(awk -v a="$kss" -v b="$mkss" 'BEGIN { printf "%.8g", a / b }')" \
          -v dth="$(awk -v a="$pe" -v b="$mpe" -v f="$fvco" 'BEGIN { printf "%.8g", 2 * 3.141592653589793 * f * (a - b) * 1e-12 }')" '
        ($1 == "kss" || $1 == "kss_acq") && NF == 4 { k = $3 * r; th = -$4 / $3 + dth; printf "%s %s %.7g %.7g\n", $1, $2, k, -k * th; next }
        { print }' "$P" > "$d/draw/$k/params.txt"
      echo "# draw $k: kss x $(awk -v a="$kss" -v b="$mkss" 'BEGIN { printf "%.5g", a / b }'), zero moved $(awk -v a="$pe" -v b="$mpe" 'BEGIN { printf "%+.4g", a - b }') ps (sspd sample $k: $pe ps, $kss uA/rad; means $mpe ps, $mkss uA/rad)" >> "$d/draw/$k/params.txt"
    done < "$d/samples.txt"
    echo "sweeps: draws $c: $(wc -l < "$d/samples.txt") model runs, $JOBS at once"
    local t0; t0=$(date +%s)
    /usr/bin/time -f '%U %S' -o "$d/draws.cpu" bash -c 'cut -d" " -f1 "$1/samples.txt" | xargs -P "$2" -I{} sh -c "\"$3\" run --params \"$1/draw/{}/params.txt\" > \"$1/draw/{}/model_run.txt\" 2> \"$1/draw/{}/model_run.err\"; echo \$? > \"$1/draw/{}/exit\""' _ "$d" "$JOBS" "$MODEL" || true
    { echo "wall_s $(( $(date +%s) - t0 ))"; awk 'NF == 2 && $1 ~ /^[0-9.]+$/ { printf "core_min %.1f\n", ($1 + $2) / 60 }' "$d/draws.cpu"; echo "date $(now)"; echo "commit $COMMIT"; } > "$d/draws.time"
  done
  report_draws
}
report_draws() {
  set -- "$CORNERS"
  local f=$DOC/draws.md c d x k
  header "$f" "The model over the mismatch of the sampler and pump"
  {
    echo "For each mismatch sample k of the sspd bench at a corner (the mismatch record), one"
    echo "\`nossclk_model run\` on that corner's own block runs (the model bench without mismatch), with every"
    echo "kss row of params.txt scaled by kss_k / mean(kss) and its zero moved by pe_k - mean(pe) (benches/sweeps.sh"
    echo "says how). Only the sampler and pump's two figures are drawn: the other blocks' figures stay at"
    echo "the corner's nominal values, as no other block run is made under mismatch. The rows' limits:"
    echo "cold_lock at most 20 us, bandwidth 2 to 5 MHz, phase_margin at least 55 deg, jitter at most 1.5 ps."
    echo
    echo "| Corner | Draws | Figure | Least | Greatest | Mean | Sigma | Outside the row | Nominal |"
    echo "|---|---|---|---|---|---|---|---|---|"
    for c in $1; do
      d=$OUT/draws/$c
      if [ ! -f "$d/draws.time" ]; then echo "| $c | not run | | | | | | | |"; continue; fi
      local nd; nd=$(wc -l < "$d/samples.txt")
      for x in $DFIGS; do
        local lim
        case $x in lock_us) lim="max 20" ;; bw_mhz) lim="2 5" ;; pm_deg) lim="min 55" ;; jitter_ps) lim="max 1.5" ;; *) lim="" ;; esac
        local vals; vals=$(for k in $(cut -d' ' -f1 "$d/samples.txt"); do fig "$d/draw/$k/model_run.txt" "$x"; done)
        read -r a1 a2 a3 a4 a5 <<< "$(printf '%s\n' "$vals" | stats)"
        local out=""
        case $lim in
          "max "*) out=$(printf '%s\n' "$vals" | awk -v h="${lim#max }" 'NF && $1 > h { k++ } END { print k + 0 }') ;;
          "min "*) out=$(printf '%s\n' "$vals" | awk -v l="${lim#min }" 'NF && $1 < l { k++ } END { print k + 0 }') ;;
          "2 5") out=$(printf '%s\n' "$vals" | awk 'NF && ($1 < 2 || $1 > 5) { k++ } END { print k + 0 }') ;;
        esac
        [ "$a5" = 0 ] && out="-"
        echo "| $c | $a5 of $nd | $x | $a1 | $a2 | $a3 | $a4 | $out | $(fig "$d/nominal/spec/model/$c/model_run.txt" "$x") |"
      done
    done
    echo
    echo "Runs, and the draws that failed:"
    echo
    for c in $1; do
      d=$OUT/draws/$c
      [ -f "$d/draws.time" ] || { echo "- $c: not run"; continue; }
      echo "- $c: nominal block runs \`$(cat "$d/nominal.cmd")\` ($(tval "$d/nominal" wall_s) s, $(tval "$d/nominal" core_min) core-min); the draws $(tval "$d/draws" wall_s) s, $(tval "$d/draws" core_min) core-min; commit $(tval "$d/draws" commit), $(tval "$d/draws" date); sample means $(cat "$d/means.txt") (ps, uA/rad)"
      for k in $(cut -d' ' -f1 "$d/samples.txt"); do
        [ "$(cat "$d/draw/$k/exit" 2>/dev/null)" = 0 ] && [ -n "$(fig "$d/draw/$k/model_run.txt" jitter_ps)" ] && continue
        echo "  - draw $k failed: $(tail -n 1 "$d/draw/$k/model_run.err" 2>/dev/null | cut -c1-200)"
      done
    done
  } >> "$f"
  echo "sweeps: wrote ${f#"$ROOT"/}"
}

# ---- crossings ----
XFIGS="lock_band lock_ctl_v tank_amp_v lock_us bank_code ptrim_code kvco_mhz_per_v kd_ua_per_rad tau_ps bw_mhz pm_deg jitter_ps"
# set_config NAME: the configuration that defines the set NAME: the specification's for its three
# corners, the sweeps' for the crossings
set_config() { case $1 in typ|slow|fast) echo "$CONFIG" ;; *) echo "$SWCONFIG" ;; esac; }
run_crossings() {
  local n
  for n in $1; do
    case " $CORNERS $XSETS " in *" $n "*) ;; *) echo "sweeps: crossings: no set '$n' (sets: $XSETS; $CORNERS)" >&2; exit 2 ;; esac
  done
  mkdir -p "$OUT/crossings"
  for n in $1; do
    sim "model $n" "$OUT/crossings/$n" "$(set_config "$n")" model --corner "$n"
  done
  report_crossings
}
# set_cells NAME: the cells process | vdd | vcc | temp | fref (MHz) of the set NAME as its [[corner]]
# of set_config NAME, or of a file that it includes, defines them ('?' where it says nothing)
set_cells() {
  local file v="" i
  file=$(set_config "$1")
  for i in 1 2 3 4; do
    [ -n "$file" ] && [ -f "$ROOT/$file" ] || break
    v=$(awk -v n="$1" '
      function val(s) { sub(/^[^=]*=[ \t]*/, "", s); sub(/[ \t]*(#.*)?$/, "", s); gsub(/"/, "", s); return s }
      function param(s, k,   v) { if (!match(s, k "[ \t]*=[ \t]*[-+0-9.eE]+")) return ""; v = substr(s, RSTART, RLENGTH); sub(/.*=[ \t]*/, "", v); return v }
      function q(s) { return s == "" ? "?" : s }
      function end_block() { if (on && name == n) { printf "%s | %s | %s | %s | %s\n", q(proc), q(vdd), q(vcc), q(temp), fref == "" ? "?" : sprintf("%g", fref / 1e6); found = 1; exit } }
      /^[ \t]*\[/ { end_block(); on = ($0 ~ /^[ \t]*\[\[corner\]\]/); name = proc = vdd = vcc = temp = fref = ""; next }
      on && /^[ \t]*name[ \t]*=/ { name = val($0) }
      on && /^[ \t]*process[ \t]*=/ { proc = val($0) }
      on && /^[ \t]*vdd[ \t]*=/ { vdd = val($0) }
      on && /^[ \t]*temp[ \t]*=/ { temp = val($0) }
      on && /^[ \t]*params[ \t]*=/ { vcc = param($0, "vcc"); fref = param($0, "fref") }
      END { if (!found) end_block() }' "$ROOT/$file")
    [ -z "$v" ] || break
    file=$(awk -F'"' '/^include[ \t]*=/ { print $2; exit }' "$ROOT/$file")
  done
  echo "${v:-? | ? | ? | ? | ?}"
}
# ranges: the integers on stdin, one a line in rising order, as 'a-b' for each run of them and
# commas between ('none' where there are none)
ranges() {
  awk 'NF { x = $1 + 0; if (n && x == hi + 1) { hi = x; next } if (n) { out = out sep lo (hi > lo ? "-" hi : ""); sep = ", " } lo = hi = x; n = 1 }
       END { if (!n) { print "none"; exit } print out sep lo (hi > lo ? "-" hi : "") }'
}
# trim_cells R: the trim table's cells of the block runs R/params.txt: the search band and the trim's
# code of `nossclk_model trim`, the run's bank_code and ptrim_code, the codes whose line says ok, and
# bw_mhz and pm_deg at ptrim_code; where trim fails, its exit and first error line
trim_cells() {
  local r=$1 out err rc=0 pt bank
  [ -x "$MODEL" ] || { echo " no ${MODEL#"$ROOT"/} to run trim with (make) | | | | | | |"; return 0; }
  err=$(mktemp)
  # run in the bench folder, so that its lines name params.txt and no path of this machine
  out=$(cd "$r" && "$MODEL" trim --params params.txt 2> "$err") || rc=$?
  if [ "$rc" != 0 ] || ! printf '%s\n' "$out" | awk '!/^#/ && NF >= 8 { f = 1 } END { exit !f }'; then
    echo " trim failed (exit $rc): $(head -n 1 "$err" | cut -c1-200 | sed 's/|/\\|/g')$([ -s "$err" ] || echo 'no error line, no code line') | | | | | | |"
    rm -f "$err"; return 0
  fi
  rm -f "$err"
  pt=$(fig "$r/command.log" ptrim_code); bank=$(fig "$r/command.log" bank_code)
  printf '%s\n' "$out" | sed -n 's/^# corner .*: search band \([0-9]*\),.* the trim.s code \([0-9]*\)$/ \1 | \2 |/p' | grep . || echo " ? | ? |"
  printf ' %s | %s | %s |' "${bank:-none}" "${pt:-none}" "$(printf '%s\n' "$out" | awk '!/^#/ && NF >= 9 && $9 == "ok" { print $2 }' | ranges)"
  printf '%s\n' "$out" | awk -v c="${pt:-none}" '!/^#/ && NF >= 8 && $2 == c { printf " %s | %s |\n", $5, $6; f = 1 } END { if (!f) print " none | none |" }'
}
report_crossings() {
  set -- "$CORNERS $XSETS"
  local f=$DOC/crossings.md n d r rows why x etrim lock
  # runs side by side each write the record at their end: one at a time (a lock in the run folders'
  # folder, held until this shell ends), each to a file of its own that is then moved into place
  exec {lock}> "$OUT/.crossings.lock"; flock "$lock"
  XTMP=$f.$$.tmp; trap 'rm -f "$XTMP"' EXIT
  # the earlier record, split at the trim table's heading: each table's rows are carried from its own
  EARLIER=$(mktemp); etrim=$(mktemp)
  [ -f "$f" ] && awk -v a="$EARLIER" -v b="$etrim" '/^## The gain trim/ { t = 1 } { print > (t ? b : a) }' "$f"
  header "$XTMP" "Crossings: the model's block runs and the model at the ends of process, supplies and temperature"
  {
    echo "The model bench (benches/model.sh: the block runs of benches/blockruns.sh, then nossclk_model run)"
    echo "at each crossing of sweeps/nossclk_sweeps.toml: the MOS process tt, ss or ff (the resistors,"
    echo "capacitors and HBTs typical, worst or best case with it), both supplies at their low ends (lv)"
    echo "or at their high ends (hv), at -40 C (cold) or 125 C (hot), at the nominal reference; and,"
    echo "when run, the specification's corners typ, slow and fast (signoff/nossclk.toml), each at its own"
    echo "reference. Process, vdd (V), vcc (V), temp (C) and fref (MHz) are as the set's configuration"
    echo "defines it. Figures: the block runs' lock_band, lock_ctl_v, tank_amp_v, and the model's cold"
    echo "start and trimmed loop (model/README.md); none where the run gave no such figure. A run that"
    echo "failed is listed with the cause its log gives. A set whose run folder is not on this machine"
    echo "keeps the rows and lines of the record written before, marked as carried."
    echo
    printf '| Set | Process | vdd | vcc | temp | fref |'; for x in $XFIGS; do printf ' %s |' "$x"; done; echo ' Rows from |'
    printf '|---|---|---|---|---|---|'; for x in $XFIGS; do printf -- '---|'; done; echo '---|'
    for n in $1; do
      d=$OUT/crossings/$n
      if [ -d "$d" ]; then printf '| %s | %s |' "$n" "$(set_cells "$n")"; fig_cells "$d/spec/model/$n" "$XFIGS"; echo ' its run folder |'; continue; fi
      rows=$(earlier_rows "$n" 7)
      if [ -n "$rows" ]; then echo "$rows" | sed 's/| [^|]* |$/| the earlier record (carried) |/'
      else echo "| $n | $(set_cells "$n") | not run |$(for x in ${XFIGS#* }; do printf ' |'; done) |"; fi
    done
    echo
    echo "Runs, and the runs that failed:"
    echo
    for n in $1; do
      d=$OUT/crossings/$n; r=$d/spec/model/$n
      if [ -d "$d" ] && [ ! -f "$d.cmd" ]; then
        # a run folder made otherwise (e.g. by signoff sim --out by hand): its figures stand, its run is not known
        echo "- $n: its run folder has no $n.cmd$([ -f "$d.done" ] || echo " and no $n.done") beside it (it was not made by benches/sweeps.sh, or that record was removed): this record cannot give its command, whether it finished, its exit, wall time, core-minutes, commit or date"
      else
        run_lines "$n" "$d"
      fi
      [ -d "$d" ] || continue
      why=$(bench_cause "$r")
      if [ -n "$(fig "$r/command.log" jitter_ps)" ]; then
        # the bench gave its figures: a row that signoff sim could not measure (lock_us is left out
        # where a divider start phase never locks) says so in its own line
        grep -h '^row .*, not measured' "$d.log" 2>/dev/null | sort -u | sed 's/^/  - signoff sim: /' || true
      elif [ -n "$why" ]; then
        echo "  - the model bench failed: $why"
      elif [ ! -f "$d.done" ]; then
        echo "  - no figures, and no $n.done: stopped, or still running when this was written (the last line of its blockruns.log: $(tail -n 1 "$r/blockruns.log" 2>/dev/null | cut -c1-200))"
      elif [ "$(tval "$d" exit)" -ge 128 ] 2> /dev/null; then
        echo "  - no figures: signoff sim was ended by signal $(( $(tval "$d" exit) - 128 )) after $(tval "$d" wall_s) s"
      else
        echo "  - no figures: the last line of its signoff sim log: $(tail -n 1 "$d.log" 2>/dev/null | cut -c1-300)"
      fi
    done
    echo
    echo "## The gain trim at each set's block runs"
    echo
    echo "\`nossclk_model trim --params params.txt\` on the params.txt of each set's run folder (model/README.md,"
    echo "The gain trim): it emulates the bank search at hold_v and lists the sampled loop at every"
    echo "pulse-width code for the band that the search ends in (Search band; Trim's code: the code the"
    echo "logic's rule sets there). Codes inside the rows: those whose line says ok (bandwidth 2 to 5 MHz,"
    echo "phase margin at least 55 deg). bw_mhz and pm_deg at ptrim_code: that list's line at the code"
    echo "where the set's model run landed (its ptrim_code), at the search band, which need not be the"
    echo "band the run locked in (its bank_code). Where trim fails, the row gives its first error line."
    echo
    echo "| Set | Search band | Trim's code | bank_code | ptrim_code | Codes inside the rows | bw_mhz at ptrim_code | pm_deg at ptrim_code | Rows from |"
    echo "|---|---|---|---|---|---|---|---|---|"
    EARLIER=$etrim
    for n in $1; do
      d=$OUT/crossings/$n; r=$d/spec/model/$n
      if [ -s "$r/params.txt" ]; then echo "| $n |$(trim_cells "$r" | tr -d '\n') its run folder |"
      elif [ -d "$d" ]; then echo "| $n | no params.txt in its run folder (its block runs wrote none: they failed, were stopped or are still running) | | | | | | | its run folder |"
      else
        rows=$(earlier_rows "$n")
        if [ -n "$rows" ]; then echo "$rows" | sed 's/| [^|]* |$/| the earlier record (carried) |/'
        else echo "| $n | not run | | | | | | | |"; fi
      fi
    done
  } >> "$XTMP"
  mv -f "$XTMP" "$f"
  rm -f "$EARLIER" "$etrim"
  echo "sweeps: wrote ${f#"$ROOT"/}"
}

main "$@"; exit $?
