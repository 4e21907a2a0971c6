#!/usr/bin/env bash
# blockruns: the block characterisation of nossclk at one corner, for the C++ loop model. It writes
# $SIGNOFF_DIR/params.txt (keys: model/PARAMS.md) and prints a few figures, among them
# char_core_min (the CPU time of all its ngspice runs, in core-minutes).
#
# It runs as (or inside) a command bench of signoff (`model`, `loop`), from the project's root,
# with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, _VDD, _VCC, _TEMP, _FREF set.
# Every deck is written from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and a body in benches/char/ (see
# benches/lib.sh, lib_deck); each ngspice run on one thread, LIB_JOBS (default 1) at once, each
# holding a core: the bench's own, or a spare one that CI grants (benches/ngspice_gate.sh), so that
# without a spare core it runs one at a time. Any failed run,
# missing file, unread figure or value out of its sane range stops it with a non-zero exit, and no
# params.txt is left behind.
#
# Stages (decks in benches/char/; model/PARAMS.md says what each measures and how):
#   1  tune of bands 0 and 15, ctl (the filter node, hold, helper pump); every other band's curve
#      derived from those two (1/f^2 linear in the code), then tune runs for the bands whose
#      derived curve comes within 0.2 % of 32 fref (the lock band among them), beside tau (every
#      trim code)
#   2  isf (the impulse sensitivity, then the frequency's sensitivity to ib_vco) at the lock point,
#      kss, lockwin, pfd (dead zone), divbias and divstart (divider start), noise, refnoise: they
#      take the lock point, the tank's amplitude and the first sampling edge from stage 1, the
#      pulse width and the held common mode from tau; kss runs at the trim's code for the lock
#      band (benches/trim_code.sh; the loop set: BLOCKRUNS_PTRIM) at the two control voltages about
#      the lock point, the phase standing still as in lock, and in the full set at the acquisition
#      code (PTRIM_ACQ, the same script) at four, as sweeps (kss_acq: the cold start's table)
#   3  vconoise (the oscillator's noise at the bias points the isf run read)
# Cost (char_core_min): about 22 core-minutes a corner before (16 tune runs, the code-8 run 3.8
# times as long for the ib sensitivity, and steps of 2 to 5 ps in decks without a tank signal);
# then 3 to 5 tune runs, the sensitivity in the isf run, steps of 10 to 20 ps where no tank signal
# runs (tau, lockwin, pfd) and 3 ps in the stand-in decks (kss, divstart), KLU in every transient
# (never in a .noise deck): docs/notes/char-budget.md has the figures and what each change moved.
# 18 to 21 core-minutes a corner in CI's run of commit 6181d15 (a load of about 16 on 8 cores);
# since, the divider chain's run ends itself once the chain runs (at typ 9664 time points against
# 15682), the dead-zone sweep takes 10 ps a cycle over 15 cycles, and lockwin steps at 20 ps:
# char_core_min 20.5 -> 19.2 at typ, 19.4 -> 18.7 at slow, 23.1 -> 21.3 at fast, against the
# script before on a load of 6 to 9 (docs/notes/char-cost-cut.md, with the levers that moved the
# figures and were not kept). On the drawn cell's extraction, with the tank start of
# docs/notes/char-tank-start.md: 26.7 / 26.2 / 33.1 core-minutes at typ / slow / fast with kss at
# 3 ps (before the kss re-sweep, which adds a run for each sweep that misses its zero), 22.6 / 24.7
# / 35.0 with kss at 4 ps and the re-sweep, 26.2 / 28.3 / 36.8 once a zero next to a sweep's end
# counts as missed too (docs/notes/char-cost-kss-bracket.md: two kss control voltages instead of
# four, three warm-up cycles and eight isf kicks were tried and not kept). What is left: kss (four
# runs of 17 reference periods at 4 ps, and the runs again about missed zeros: two at typ and slow,
# four at fast; six and their runs again since the acquisition code's table, below), tune, isf and tau. The loop set (below) costs 8.4 to 13.9 core-minutes. With kss
# at the trimmed code (kss_code, below: code 7 at typ, 6 at slow) instead of code 8, on the
# extraction of CI's run of commit 9cd783c (the other runs of its folders kept, LIB_REUSE=1, their
# CPU counted): typ 20.9 -> 22.7 core-minutes (all four sweeps run again about their zeros, two at
# code 8), slow 21.3 -> 20.9 (three run again, as at code 8): docs/notes/char-kss-trimmed-code.md.
# With the acquisition code's table (kss_acq: code 14 at the four control voltages) beside the
# trimmed code's two, on the folders of CI's run of commit 575c2ff (LIB_REUSE=1, the CPU of every
# kept run counted): the kss runs 287 -> 345 s at typ (8 -> 9 runs), 244 -> 329 s at slow (7 -> 9),
# 313 -> 410 s at fast (8 -> 10); char_core_min 9.04 -> 10.01 / 8.20 -> 9.61 / 10.79 -> 12.42 at
# typ / slow / fast (same note, "The acquisition code"). With the trimmed code's table read from
# standing runs (29 reference cycles each, docs/notes/char-kss-standing-phase.md) in place of its
# sweeps and their runs again: its two runs took 237 / 196 / 218 core-seconds at typ / slow / fast
# in development runs on this tree (a sweep there 57 to 84), against the two sweeps and their runs
# again where they missed the zero (in the block-run copies of tests/cases/model/, made before the
# change: every sweep at typ and fast, three of four at slow).
# BLOCKRUNS_SET=loop (default full): the reduced set for the loop bench's model step, which needs
# BLOCKRUNS_BANK=B (the preset's band) and BLOCKRUNS_PTRIM=T (its trim code). It measures band B's
# tuning (and its neighbour towards 32 fref, up to two bands away, only where B's curve does not
# reach 32 fref within 0.2 to 1.0 V), ctl, tau (one run gives every code; T is checked), kss at the
# two control voltages about the lock point (the ctl where the lock band's measured curve crosses
# 32 fref), the dead zones (pfd) and the lock window (lockwin), and writes $SIGNOFF_DIR/params_step.txt
# (no params.txt): the keys of `nossclk_model step --bank LOCK_BAND --ctl auto`, which takes it, where
# `nossclk_model run` refuses it (no derived bands, no div_start_s, no noise keys). It prints
# char_core_min, char_runs, lock_band (the band the step runs in) and lock_ctl_v, as the full set.
# Development aids (never set by signoff): CHAR_CHECK=1 adds the ramp check of model/PARAMS.md
# (static points against the ramp of one band; its CPU time then counts in char_core_min);
# CHAR_ALL=1 measures every band (the check of the derived curves); LIB_REUSE=1 (benches/lib.sh)
# keeps finished runs whose deck is unchanged.
set -euo pipefail
# (the whole script is one function, read in full before it runs, and the call and the exit are one
# line: editing the file during a run cannot change what the run does; with the exit on a line of
# its own, bash read it from the edited file after main returned, and a run whose params.txt was
# written exited 1 with a syntax error)
main() {

LIB_WHO=blockruns
LIB_ROOT=$(pwd)
ROOT=$LIB_ROOT
# shellcheck source=benches/lib.sh
source "$ROOT/benches/lib.sh"
lib_need_env SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VCC SIGNOFF_TEMP SIGNOFF_FREF
MEAS="$ROOT/build/meas/nossclk_meas"
lib_need_tools
[ -f "$ROOT/benches/char/tune.sp" ] || lib_die "run it from the project's root"

VDD=$SIGNOFF_VDD
VCC=$SIGNOFF_VCC
FREF=$SIGNOFF_FREF
TREF=$(lib_calc "1/$FREF")
VTH=$(lib_calc "$VDD/2")
# every value written is checked: a number, and inside a range no working circuit leaves (a wrong
# sign or unit, a figure read from the wrong column or a failed run falls outside)
sane() { # NAME VALUE LO HI
  case "$2" in ''|*[!0-9eE.+-]*) lib_die "$1 is not a number: '$2'";; esac
  [ "$(lib_calc "($2 >= $3 && $2 <= $4) ? 1 : 0")" = 1 ] || lib_die "$1 = $2 lies outside $3 .. $4"
}
# the lock window's edges: each within +-30 ps, the lower below the upper by 0.2 to 60 ps, the held
# zero between them
lock_window_sane() {
  sane lock_window_lo_s "$LOCK_WINDOW_LO" -3e-11 3e-11; sane lock_window_hi_s "$LOCK_WINDOW_HI" -3e-11 3e-11
  sane "the lock window's width" "$(lib_calc "$LOCK_WINDOW_HI - ($LOCK_WINDOW_LO)")" 2e-13 6e-11
  sane lock_held_zero_s "$LW_ZERO" "$LOCK_WINDOW_LO" "$LOCK_WINDOW_HI"
}

# the head of params.txt and of params_step.txt, the same keys in the same order: the corner, the
# tuning curves of BANDS, the hold divider, kss and tau, the filter, the helper loop and the lock
# window (each set's own keys follow it in params.txt)
params_common() { # TITLE TUNE_NOTE BANDS
  echo "# nossclk block characterisation, corner $SIGNOFF_CORNER$1"
  echo "# from \$SIGNOFF_NETLIST = $SIGNOFF_NETLIST"
  echo "corner $SIGNOFF_CORNER"
  echo "fref_hz $FREF"
  echo "vdd $VDD"
  echo "vcc $VCC"
  echo "temp_c $SIGNOFF_TEMP"
  echo "# tune: bands$MEASURED measured (tune runs); $2"
  local c
  for c in $3; do grep -h '^# band' "band$c.txt"; grep -h '^tune' "band$c.txt"; done
  echo "hold_v $HOLD_V"
  echo "hold_r_ohm $HOLD_R"
  echo "# the loop locks in band $LBAND at ctl $LCTL V; tank amplitude there $AMP V (differential peak)"
  echo "# kss: measured at the pulse of code $KCODE ($KCODE_WHY); charge per cycle = (kss * phase + ioff) * tau(code), exact at kss_code, scaled by the width at the other codes${ACODE:+ (with kss_acq, exact at kss_acq_code: another code takes the nearer code table)}"
  echo "kss_code $KCODE"
  cat kss_table.txt
  if [ -n "$ACODE" ]; then
    echo "# kss_acq: measured at the pulse of the acquisition code $ACODE (PTRIM_ACQ, read from rtl/), at which the cold start runs until the trim; exact at kss_acq_code"
    echo "kss_acq_code $ACODE"
    cat kss_acq_table.txt
  fi
  cat tau/tau.txt
  echo "lpf_r_ohm $LPF_R"
  echo "lpf_c1_f $LPF_C1"
  echo "lpf_c2_f $LPF_C2"
  echo "# ctl_extra_f at 1 MHz; at 1 GHz it is $CTL_EXTRA_HF F (a part sits behind a resistance)"
  echo "ctl_extra_f $CTL_EXTRA"
  echo "ctl_leak_a $CTL_LEAK"
  echo "fll_i_up_a $FLL_UP"
  echo "fll_i_dn_a $FLL_DN"
  echo "fll_dz_lag_s $DZ_LAG"
  echo "fll_dz_lead_s $DZ_LEAD"
  echo "# lock window: $WIN_LO .. $WIN_HI V held (after the pulse), $LW_LO .. $LW_HI s of phase error (the held line of $([ -n "$ACODE" ] && echo "the sweeps at code $ACODE" || echo "the standing runs at code $KCODE"): $SV_POST V/s, $V0_POST V at zero error, its zero at $LW_ZERO s${ACODE:+; $LOCK_WINDOW_K s through the held line of the trimmed code $KCODE})"
  echo "# lock_window_lo_s, lock_window_hi_s: the two edges above in phase error, lower first; lock_held_zero_s: the held line's zero (the model compares the held sine about it with both: model/PARAMS.md, lock window)"
  echo "lock_window_lo_s $LOCK_WINDOW_LO"
  echo "lock_window_hi_s $LOCK_WINDOW_HI"
  echo "lock_held_zero_s $LW_ZERO"
}

# the set of runs: full (default: every key of model/PARAMS.md, params.txt) or loop (the keys of the
# model's phase step at the loop bench's preset, params_step.txt: see "BLOCKRUNS_SET=loop" above)
SET=${BLOCKRUNS_SET:-full}
case "$SET" in
  full) ;;
  loop)
    for v in BLOCKRUNS_BANK BLOCKRUNS_PTRIM; do
      [[ "${!v:-}" =~ ^[0-9]+$ ]] && [ "${!v}" -le 15 ] || lib_die "BLOCKRUNS_SET=loop needs $v = 0 .. 15 (got '${!v:-}')"
    done ;;
  *) lib_die "BLOCKRUNS_SET is '$SET', not full or loop" ;;
esac

cd "$SIGNOFF_DIR"
rm -f params.txt params_step.txt
lib_spiceinit .

# ---------------------------------------------------------------- tune
# One run a measured band, each from its own operating point, the reference running from the
# start; ctl ramps from CLO to CHI over TR after a start-up of 1.4 ns plus two reference periods.
# The oscillator's amplitude loop begins with its full tail current, so the tank grows to up to
# twice its amplitude and settles, its ring included, by about 4.5 ns at typ and slow and 7 ns at
# fast: a ramp from 1.4 ns read the bottom of each curve 15 to 30 % over the settled amplitude
# (docs/notes/char-tank-start.md). Two whole reference periods later (not any later time) keep the
# ramp's place against the reference's edges, so the fit counts the same periods for its
# switching excess (a start 5.1 ns later counted one at slow and broke band 0's rise).
TSTEP=1.8e-12                   # 50 steps a cycle up to 11.1 GHz
TR=$(lib_calc "2*$TREF")        # the ramp: two reference periods (two hold and two track states)
CLO=0.10
CHI=1.10
tune_deck() { # CODE
  local c=$1 tc=0.2e-9 tr0 tr1
  tr0=$(lib_calc "$tc + 1.4e-9 + 2*$TREF"); tr1=$(lib_calc "$tr0 + $TR")
  lib_deck "tune$c" "$ROOT/benches/char/tune.sp" \
    ".param k0=$((c & 1)) k1=$(((c >> 1) & 1)) k2=$(((c >> 2) & 1)) k3=$(((c >> 3) & 1))" \
    ".param tstep=$TSTEP ctl0=$CLO clo=$CLO chi=$CHI tc=$tc tr0=$tr0 tr1=$tr1 tstop=$tr1"
  echo "$tr0 $tr1" > "tune$c/times"
}

# tune_fit DIR CODE: 'tune CODE CTL F' at ctl = 0.2, 0.3 .. 1.0 V, 'hold CODE CTL F' (the frequency
# while the sampler holds, for the isf run's kick period), and '# band ...' (fit quality).
# The sampler puts the tank in two states: tracking (ref low) and holding (ref high), each with its
# own frequency (tens of MHz apart), switching at the reference's edges. Each oscillator cycle
# (rising zero crossing to the next) that lies wholly in one state, at least GUARD after the
# state began, gives f_i at ctl_i (ctl at its middle). A least-squares fit
#   f = P(x) + s Q(x),  x = (ctl - 0.6)/0.45,  s = +1/2 holding, -1/2 tracking,
# P of degree 5 and Q (the hold-track split) of degree 2, gives the frequency in the loop, which
# spends a share H of each period holding (H from the reference's edges at the sampler's clk):
#   f(ctl) = P + (H - 1/2) Q.
tune_fit() {
  local d=$1 c=$2 tr0 tr1
  read -r tr0 tr1 _ < "$d/times"
  "$MEAS" edges "$d/tune.wave" --p 'v(tp)' --n 'v(tn)' --vth 0 --dir rise --from "$tr0" --count 100000 \
    | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > "$d/xr.txt"
  "$MEAS" edges "$d/tune.wave" --p 'v(ref)' --vth "$VTH" --dir rise --from 0 --count 100000 \
    | awk '$1 ~ /^t[0-9]+$/ { print $3, 1 }' > "$d/re.txt"
  "$MEAS" edges "$d/tune.wave" --p 'v(ref)' --vth "$VTH" --dir fall --from 0 --count 100000 \
    | awk '$1 ~ /^t[0-9]+$/ { print $3, 0 }' >> "$d/re.txt"
  sort -g "$d/re.txt" -o "$d/re.txt"
  awk -v code="$c" -v ta="$tr0" -v tz="$tr1" -v tref="$TREF" -v guard=0.15e-9 '
    function solve(n,   i, j, k, p, mx, t, f) {
      for (k = 0; k < n; k++) {
        p = k; mx = A[k, k] < 0 ? -A[k, k] : A[k, k]
        for (i = k + 1; i < n; i++) { t = A[i, k] < 0 ? -A[i, k] : A[i, k]; if (t > mx) { mx = t; p = i } }
        if (mx < 1e-200) return 0
        if (p != k) { for (j = 0; j < n; j++) { t = A[k, j]; A[k, j] = A[p, j]; A[p, j] = t }; t = B[k]; B[k] = B[p]; B[p] = t }
        for (i = k + 1; i < n; i++) { f = A[i, k]/A[k, k]; for (j = k; j < n; j++) A[i, j] -= f*A[k, j]; B[i] -= f*B[k] }
      }
      for (i = n - 1; i >= 0; i--) { t = B[i]; for (j = i + 1; j < n; j++) t -= A[i, j]*X[j]; X[i] = t/A[i, i] }
      return 1
    }
    function basis(x, s,   p) { for (p = 0; p <= DP; p++) v[p] = x^p; for (p = 0; p <= DQ; p++) v[DP + 1 + p] = s*x^p }
    function model(c, s,   xx, y, p) { xx = (c - 0.6)/0.45; y = 0; for (p = 0; p <= DP; p++) y += X[p]*xx^p; for (p = 0; p <= DQ; p++) y += s*X[DP + 1 + p]*xx^p; return y }
    function ctlat(t,   lo, hi, md) { lo = 0; hi = nw - 1; while (hi - lo > 1) { md = int((lo + hi)/2); if (tw[md] <= t) lo = md; else hi = md }; return cw[lo] + (cw[hi] - cw[lo])*(t - tw[lo])/(tw[hi] - tw[lo]) }
    function phase(t,   lo, hi, md) { lo = 0; hi = nx - 1; while (hi - lo > 1) { md = int((lo + hi)/2); if (x[md] <= t) lo = md; else hi = md }; return lo + (t - x[lo])/(x[hi] - x[lo]) }
    BEGIN { nr = 0; nx = 0; nw = 0 }   # (an unset index is "", not 0)
    FILENAME == ARGV[1] { re[nr] = $1; up[nr++] = $2; next }
    FILENAME == ARGV[2] { x[nx++] = $1; next }
    FNR > 1 { tw[nw] = $1; cw[nw++] = $4 }
    END {
      DP = 5; DQ = 2; NU = DP + DQ + 2
      hs = 0; hn = 0
      for (e = 0; e + 1 < nr; e++) if (up[e] == 1 && up[e + 1] == 0 && re[e] > ta - tref) { hs += re[e + 1] - re[e]; hn++ }
      re[nr] = tz + tref; up[nr] = 1 - up[nr - 1]; nr++   # the last state lasts to the end (not in H)
      for (e = nr; e > 0; e--) { re[e] = re[e - 1]; up[e] = up[e - 1] }   # and the first from the start
      re[0] = -1; up[0] = 1 - up[1]; nr++
      if (hn < 1 || nx < 20 || nw < 10) { print "tune_fit: code " code ": too few edges or rows" > "/dev/stderr"; exit 1 }
      H = hs/hn/tref
      j = 0; n = 0; nh = 0; nt = 0; cmin = 9; cmax = -9
      for (i = 0; i < nx - 1; i++) {
        a = x[i]; b = x[i + 1]
        if (a < ta || b > tz) continue
        s = 0
        for (e = 0; e + 1 < nr; e++) if (re[e] <= a - guard && re[e + 1] >= b) s = up[e] ? 0.5 : -0.5
        if (s == 0) continue
        m = (a + b)/2
        while (j < nw - 2 && tw[j + 1] < m) j++
        c = cw[j] + (cw[j + 1] - cw[j])*(m - tw[j])/(tw[j + 1] - tw[j])
        f = 1e-6/(b - a); xx = (c - 0.6)/0.45
        basis(xx, s)
        for (p = 0; p < NU; p++) { B[p] += v[p]*f; for (k = 0; k < NU; k++) A[p, k] += v[p]*v[k] }
        cc[n] = xx; ss[n] = s; ff[n] = f; n++
        if (s > 0) nh++; else nt++
        if (c < cmin) cmin = c; if (c > cmax) cmax = c
      }
      if (nh < 8 || nt < 8 || cmin > 0.2 || cmax < 1.0) { print "tune_fit: code " code ": " nh " hold and " nt " track cycles over " cmin " to " cmax " V" > "/dev/stderr"; exit 1 }
      if (!solve(NU)) { print "tune_fit: code " code ": singular fit" > "/dev/stderr"; exit 1 }
      rs = 0; mr = 0
      for (i = 0; i < n; i++) { basis(cc[i], ss[i]); y = 0; for (p = 0; p < NU; p++) y += X[p]*v[p]; dd = (ff[i] - y)^2; rs += dd; if (dd > mr) mr = dd }
      # the switching itself (a cycle or two of its own frequency at each edge) adds or takes phase:
      # E, from each whole reference period inside the ramp (from a rising or a falling edge),
      # is the counted phase less the model integral, over the period
      ne = 0; es = 0
      for (e = 0; e < nr; e++) {
        w0 = re[e]; w1 = w0 + tref
        if (w0 < x[0] || w1 > x[nx - 1] || w0 < ta || w1 > tz) continue
        for (i = 0; i < nr; i++) if (re[i] > w0 + tref/4 && re[i] < w1 - tref/4) break
        if (i == nr) continue
        ph = phase(w1) - phase(w0)
        mi = 0; ng = 400
        for (g = 0; g < ng; g++) {
          tg = w0 + (g + 0.5)*tref/ng
          sg = (tg < re[i]) ? (up[e] ? 0.5 : -0.5) : (up[e] ? -0.5 : 0.5)
          mi += model(ctlat(tg), sg)*tref/ng
        }
        es += (ph/1e6 - mi)/tref; ne++
      }
      if (ne < 1) { print "tune_fit: code " code ": no whole reference period inside the ramp" > "/dev/stderr"; exit 1 }
      E = es/ne
      printf "# band %d: %d hold and %d track cycles, fit rms %.3f MHz, largest %.3f MHz, hold share %.4f, hold-track split at 0.6 V %.2f MHz, switching excess %.2f MHz (%d periods)\n", code, nh, nt, sqrt(rs/n), sqrt(mr), H, X[DP + 1], E, ne
      for (k = 0; k <= 8; k++) {
        cv = 0.2 + 0.1*k
        printf "tune %d %.2f %.6e\n", code, cv, (model(cv, H - 0.5) + E)*1e6
      }
      # the frequency while the sampler holds (no switching: the isf run, ref held high)
      for (k = 0; k <= 8; k++) {
        cv = 0.2 + 0.1*k
        printf "hold %d %.2f %.6e\n", code, cv, model(cv, 0.5)*1e6
      }
    }' "$d/re.txt" "$d/xr.txt" "$d/tune.wave" > "$d/fit.txt" || lib_die "no tuning curve for code $c"
}

# ---------------------------------------------------------------- stage 1: tune (end bands), ctl
# The bank's bits are binary-weighted capacitors in parallel on the tank, so 1/f^2 (L times the
# tank's capacitance) is near linear in the code at each ctl:
#   1/f(c)^2 = 1/f(0)^2 + (c/15) (1/f(15)^2 - 1/f(0)^2).
# The end bands 0 and 15 are measured; every other band is derived so, and then measured too where
# its derived curve comes within NEARM (relative) of 32 fref between 0.2 and 1.0 V: the bands the
# loop can lock in, and the bank search's last steps, are measured; the search's first steps and
# the bands out of reach are derived. At typ, against all 16 measured (model/PARAMS.md), the
# derived curves lay within 6 MHz (0.06 %) of the measured ones at every ctl (band 8 within 10 MHz:
# that run had held ctl for 22 ns before its ramp), the size of the measured fits' own rms residuals
# (2 to 5 MHz).
BASE="0 15"
[ "$SET" = loop ] && BASE=$BLOCKRUNS_BANK
NEARM=0.002
runs=""
for c in $BASE; do tune_deck "$c"; runs="$runs tune$c"; done
COP=0.6
lib_deck ctl "$ROOT/benches/char/ctl.sp" ".param cop=$COP"
runs="$runs ctl"
if [ "${CHAR_CHECK:-0}" = 1 ]; then
  lib_deck check "$ROOT/benches/char/tune_check.sp" \
    ".param tstep=$TSTEP c1=0.3 c2=0.8 tsw=24e-9 tstop=48e-9"
  runs="check $runs"
fi
lib_run_all $runs
MEASURED=""
for c in $BASE; do tune_fit "tune$c" "$c"; MEASURED="$MEASURED $c"; done
# the first sampling edge of every deck whose reference sine starts at t = 0 (from its mid level,
# as in tune.sp): from a tune run's ref
TS1=$(awk '$2 == 1 { printf "%.6g\n", $1; exit }' "tune${BASE%% *}/re.txt")
[ -n "$TS1" ] || lib_die "no rising ref edge in tune${BASE%% *}"
FT=$(lib_calc "32*$FREF")
# band_curves writes bandC.txt for every band: the fit of a measured band, or the derived curve of
# another (from the fits of bands 0 and 15)
band_curves() {
  local c
  for c in $(seq 0 15); do
    # (a band measured in this run: a fit.txt left in the folder by an earlier run, LIB_REUSE=1,
    # is not taken for one)
    if [[ " $MEASURED " == *" $c "* ]]; then cp "tune$c/fit.txt" "band$c.txt"; continue; fi
    # (the loop set derives no band: it has the measured ones only)
    if [ "$SET" = loop ]; then rm -f "band$c.txt"; continue; fi
    cat tune0/fit.txt tune15/fit.txt | awk -v code="$c" '
      $1 == "tune" { f[$2, $3] = $4; n[$2]++ }
      END {
        if (n[0] < 9 || n[15] < 9) exit 1
        printf "# band %d: derived from the measured bands 0 and 15 (1/f^2 linear in the code; not simulated)\n", code
        for (k = 0; k <= 8; k++) {
          cv = sprintf("%.2f", 0.2 + 0.1*k); s = 1/f[0, cv]^2 + code/15*(1/f[15, cv]^2 - 1/f[0, cv]^2)
          if (s <= 0) exit 1
          printf "tune %d %s %.6e\n", code, cv, 1/sqrt(s)
        }
      }' > "band$c.txt" || lib_die "cannot derive the tuning curve of band $c"
  done
}
band_curves
# bands to measure as well: derived curves that reach within NEARM of 32 fref (CHAR_ALL=1: all)
NEAR=$(for c in $(seq 0 15); do
  [[ " $MEASURED " == *" $c "* ]] && continue
  [ "$SET" = loop ] && continue
  if [ "${CHAR_ALL:-0}" = 1 ]; then echo "$c"; continue; fi
  awk -v ft="$FT" -v m="$NEARM" '$1 == "tune" && $3 == "0.20" { lo = $4 } $1 == "tune" && $3 == "1.00" { hi = $4 }
    END { if (lo <= ft*(1 + m) && hi >= ft*(1 - m)) exit 0; exit 1 }' "band$c.txt" && echo "$c"
done | tr '\n' ' ')
runs=""
for c in $NEAR; do tune_deck "$c"; runs="$runs tune$c"; done
# tau (the pump's pulse width for every code) needs only the first sampling edge: it runs beside them
TC0=$(lib_calc "$TS1 + 0.75*$TREF")
# (steps of 10 ps: no tank signal; at typ every code within 0.06 % of a run at 5 ps)
lib_deck tau "$ROOT/benches/char/tau.sp" ".param tc0=$TC0 tstep=10e-12 tstop=$(lib_calc "$TC0 + 32.3*$TREF")"
lib_run_all $runs tau
for c in $NEAR; do tune_fit "tune$c" "$c"; MEASURED="$MEASURED $c"; done
band_curves
# the loop set: where the preset's band does not reach 32 fref within 0.2 to 1.0 V, its neighbour
# towards it is measured too (a higher code adds capacitance and lowers the frequency), up to two
# bands away
if [ "$SET" = loop ]; then
  cur=$BLOCKRUNS_BANK
  for _ in 1 2; do
    side=$(awk -v ft="$FT" '$1 == "tune" && $3 == "0.20" { lo = $4 } $1 == "tune" && $3 == "1.00" { hi = $4 }
      END { if (lo > ft) print 1; else if (hi < ft) print -1; else print 0 }' "band$cur.txt")
    [ "$side" = 0 ] && break
    cur=$((cur + side))
    [ "$cur" -ge 0 ] && [ "$cur" -le 15 ] || lib_die "band $((cur - side)) does not reach 32 fref and has no neighbour towards it"
    echo "$LIB_WHO: band $((cur - side)) does not reach 32 fref within 0.2 .. 1.0 V: band $cur is measured too" >&2
    tune_deck "$cur"
    lib_run_all "tune$cur"
    tune_fit "tune$cur" "$cur"; MEASURED="$MEASURED $cur"
    band_curves
  done
fi

# ---- the filter node: R, C1, C2 of the filter alone; the other loads; leakage; hold; helper pump
read_op() { awk -v k="$1" '$1 == k { print $2; f = 1 } END { if (!f) exit 1 }' ctl/ctl_op.txt || lib_die "no $1 in ctl/ctl_op.txt"; }
ac_at() { # FREQ: the row of ctl_ac.txt at FREQ (within 0.1 %)
  awk -v f="$1" 'NR > 1 && $1 > 0.999*f && $1 < 1.001*f { print $2, $3, $4, $5; n++ } END { if (n != 1) exit 1 }' ctl/ctl_ac.txt \
    || lib_die "no single row at $1 Hz in ctl/ctl_ac.txt"
}
read -r _ YI9 _ FI9 <<<"$(ac_at 1e9)"
read -r YR6 YI6 FR6 FI6 <<<"$(ac_at 1e6)"
W6=$(lib_calc "2*3.14159265358979*1e6")
W9=$(lib_calc "2*3.14159265358979*1e9")
LPF_C2=$(lib_calc "$FI9/$W9")
# the series branch at 1 MHz: Y - j w C2 = 1/(R + 1/(j w C1))
LPF_R=$(lib_calc "$FR6/($FR6^2 + ($FI6 - $W6*$LPF_C2)^2)")
LPF_C1=$(lib_calc "($FR6^2 + ($FI6 - $W6*$LPF_C2)^2)/($W6*($FI6 - $W6*$LPF_C2))")
CTL_EXTRA=$(lib_calc "($YI6 - $FI6)/$W6")
CTL_EXTRA_HF=$(lib_calc "($YI9 - $FI9)/$W9")
CTL_LEAK=$(read_op leak_a)
HI1=$(read_op hold_i1_a); HI2=$(read_op hold_i2_a)
HOLD_R=$(lib_calc "0.2/($HI1 - ($HI2))")
HOLD_V=$(lib_calc "$COP - 0.1 + $HI1*$HOLD_R")
FLL_UP=$(read_op fll_up_a)
FLL_DN=$(lib_calc "-($(read_op fll_dn_a))")

# ---- where the loop locks: the band whose 32 fref point lies nearest hold_v (as the bank search
# picks it), its control voltage there, and the tank's amplitude at that point (a measured band:
# every band whose curve reaches 32 fref is one)
read -r LBAND LCTL <<<"$(cat band*.txt | awk -v ft="$FT" -v hv="$HOLD_V" '
  $1 == "tune" { n = cnt[$2]++; c[$2, n] = $3; f[$2, n] = $4 }
  END {
    best = 9
    for (b in cnt) for (i = 1; i < cnt[b]; i++)
      if ((f[b, i - 1] - ft)*(f[b, i] - ft) <= 0 && f[b, i] != f[b, i - 1]) {
        x = c[b, i - 1] + (ft - f[b, i - 1])*(c[b, i] - c[b, i - 1])/(f[b, i] - f[b, i - 1])
        d = (x - hv)^2; if (d < best) { best = d; bb = b; bx = x }
      }
    if (best == 9) exit 1
    printf "%d %.3f\n", bb, bx   # to the mV: the decks that take it do not change with the fit'"'"'s last digits
  }')" || lib_die "no band reaches 32 fref within 0.2 to 1.0 V"
[ -n "${LCTL:-}" ] || lib_die "no band reaches 32 fref within 0.2 to 1.0 V"
[[ " $MEASURED " == *" $LBAND "* ]] || lib_die "the lock band $LBAND was not measured (its derived curve missed 32 fref by more than NEARM)"
AMP=$(awk -v c="$LCTL" 'NR > 1 && $4 > c - 0.05 && $4 < c + 0.05 { d = $2 - $3; if (!n++ || d > hi) hi = d; if (n == 1 || d < lo) lo = d }
  END { if (n < 100) exit 1; printf "%.3f\n", (hi - lo)/2 }' "tune$LBAND/tune.wave") || lib_die "no amplitude near the lock point"

# ---- the pulser's code of the kss runs (KCODE, written as kss_code): the code the loop runs at
# once its trim is done, where the loop's bandwidth and phase margin are read. The pump's charge
# does not scale with the pulse width alone, so kss (its mean current per radian during the pulse)
# is exact at the code it was measured at and only scaled by tau at the others. The loop set: the
# preset's code (BLOCKRUNS_PTRIM), at which the model's step runs. The full set: the code the
# logic's trim sets after lock for the lock band found above, from the RTL by benches/trim_code.sh
# (nossclk_trim's TRIM_CODE, or its TRIM_CODE_LOW at or below nossclk_regs's TRIM_BAND_INIT, each read from
# its declaration and not typed here a second time: it stops where they or the rule cannot be
# read as it expects).
# The full set measures a second table (kss_acq, written with kss_acq_code) at the acquisition
# code ACODE, nossclk_ctrl's PTRIM_ACQ (read by the same script from its one declaration), at which
# the bank search, the helper loop and the capture run until the trim (lock_us): the pump's charge
# there is measured, not scaled from the trimmed code by the width (the scaled one moved lock_us by
# +19 / -12 % at typ / slow: docs/notes/char-kss-trimmed-code.md, "The acquisition code").
ACODE=""
if [ "$SET" = loop ]; then
  KCODE=$BLOCKRUNS_PTRIM
  KCODE_WHY="the loop set's trim code, BLOCKRUNS_PTRIM"
else
  TRIMC=$(bash "$ROOT/benches/trim_code.sh" "$LBAND") || lib_die "no trim code for lock band $LBAND from the RTL (benches/trim_code.sh, above)"
  KCODE=$(awk '$1 == "code" { print $2 }' <<<"$TRIMC")
  KCODE_WHY="the trim's code for lock band $LBAND: TRIM_CODE $(awk '$1 == "trim_code" { print $2 }' <<<"$TRIMC"), TRIM_CODE_LOW $(awk '$1 == "trim_code_low" { print $2 }' <<<"$TRIMC") at or below TRIM_BAND_INIT $(awk '$1 == "trim_band" { print $2 }' <<<"$TRIMC"), read from rtl/"
  ACODE=$(awk '$1 == "acq_code" { print $2 }' <<<"$TRIMC")
  [[ "$ACODE" =~ ^[0-9]+$ ]] && [ "$ACODE" -le 15 ] || lib_die "the acquisition code '$ACODE' (benches/trim_code.sh) is not 0 .. 15"
  [ "$ACODE" != "$KCODE" ] || lib_die "the trim's code $KCODE is the acquisition code PTRIM_ACQ: the two tables would be one (not handled here)"
fi
[[ "$KCODE" =~ ^[0-9]+$ ]] && [ "$KCODE" -le 15 ] || lib_die "the kss code '$KCODE' is not 0 .. 15"
echo "$LIB_WHO: kss at code $KCODE, $KCODE_WHY${ACODE:+; kss_acq at the acquisition code $ACODE (PTRIM_ACQ, read from rtl/)}" >&2

# ---------------------------------------------------------------- stage 2a: the oscillator at the lock point
# isf: the impulse sensitivity (NKICK kicks), then the frequency's sensitivity to ib_vco: three
# windows of WS (before, during, after a step of DIB into the vco's ib) cancel a linear drift. The
# sampler holds in this run (no reference edges), so a window need not span whole reference periods.
# The kick period is MKICK + 1/NKICK periods of the oscillator as it runs in the isf run, the
# sampler holding: the lock band's holding frequency at LCTL (its fit's 'hold' lines), not 32 fref
# (the loop's mean of holding and tracking), so that the kicks step 1/NKICK of a cycle each and
# cover it (at 32 fref a holding frequency 6 MHz under it at typ put 16 kicks at phases 0.085 to
# 0.902 only: docs/notes/char-isf-kicks-settled.md).
# The first kick comes at 8 ns, once the amplitude loop has settled (by 7 ns at fast, its ring
# included); kicks from 2.5 ns fell in the start-up's decay and read phase steps off the settled
# curve by up to 100 % (docs/notes/char-isf-kicks-settled.md).
if [ "$SET" = full ]; then   # (the loop set has no noise keys)
NKICK=16; MKICK=10
FHOLD=$(awk -v c="$LCTL" '$1 == "hold" { x[n] = $3; y[n] = $4; n++ }
  END { for (i = 1; i < n; i++) if (x[i - 1] <= c && c <= x[i]) { printf "%.6e\n", y[i - 1] + (y[i] - y[i - 1])*(c - x[i - 1])/(x[i] - x[i - 1]); exit }
        exit 1 }' "band$LBAND.txt") || lib_die "no holding frequency of band $LBAND at $LCTL V (band$LBAND.txt)"
sane_f() { [ "$(lib_calc "($1 > 0.97*$FT && $1 < 1.03*$FT) ? 1 : 0")" = 1 ] || lib_die "holding frequency $1 Hz of band $LBAND lies over 3 % from 32 fref"; }
sane_f "$FHOLD"
TOSC=$(lib_calc "1/$FHOLD")
TKP=$(lib_calc "($MKICK + 1/$NKICK)*$TOSC")
TK0=8e-9
TKE=$(lib_calc "$TK0 + $NKICK*$TKP")   # the last kick's after-window ends here
DIB=10e-6                              # the ib step for the sensitivity: 20 % of ib_vco
WS=1.6e-9
SWA=$(lib_calc "$TKE + 0.45e-9")
TSA=$(lib_calc "$SWA + $WS + 0.05e-9")
TSB=$(lib_calc "$TSA + 0.55e-9 + $WS")
TSE=$(lib_calc "$TSB + 0.55e-9 + $WS")
LB="k0=$((LBAND & 1)) k1=$(((LBAND >> 1) & 1)) k2=$(((LBAND >> 2) & 1)) k3=$(((LBAND >> 3) & 1))"
lib_deck isf "$ROOT/benches/char/isf.sp" ".param $LB cl=$LCTL tk0=$TK0 tkp=$TKP nk=$NKICK" \
  ".param dib=$DIB tsa=$TSA tsb=$TSB tstep=$TSTEP tstop=$(lib_calc "$TSE + 0.05e-9")"
fi
# ---- pulse width for every code (pulse 2k + 3, the second at code k)
"$MEAS" edges tau/tau.wave --p 'v(pul)' --vth "$VTH" --dir rise --count 100 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > tau/rise.txt
"$MEAS" edges tau/tau.wave --p 'v(pul)' --vth "$VTH" --dir fall --count 100 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > tau/fall.txt
paste tau/rise.txt tau/fall.txt | awk 'NR >= 3 && NR <= 33 && NR % 2 == 1 { if ($2 <= $1) exit 1; print "tau", (NR - 3)/2, $2 - $1 } END { if (NR < 33) exit 1 }' > tau/tau.txt \
  || lib_die "the tau run gave fewer than 33 whole pulses"
# the pulse width at the kss runs' code (KCODE, above): their charge window and the stand-in's steps
# follow it, and kss is the charge per radian over it
tau_of() { awk -v c="$1" '$2 == c { print $3; n++ } END { exit n != 1 }' tau/tau.txt || lib_die "no tau of code $1 (tau/tau.txt)"; }
TAUK=$(tau_of "$KCODE")
TAUA=""; [ -n "$ACODE" ] && TAUA=$(tau_of "$ACODE")
# the held common mode while the pump pulses (for the lock comparator's run): sp, sn at the middle
# of the hold of the last cycle
R1=$(sed -n 33p tau/rise.txt)
VCM=$("$MEAS" mean tau/tau.wave --col 'vcm' --from "$(lib_calc "$R1 + 0.6e-9")" --to "$(lib_calc "$R1 + 1.2e-9")" | awk '$1 == "mean" { print $3 }')
[ -n "$VCM" ] || lib_die "no held common mode from the tau run"


# ---------------------------------------------------------------- stage 2b: kss, lock window, dead zone, divider start
NK=18   # edges 3 .. 18: four a control voltage, the first of them not read (nor edges 1 and 2)
# kss, the trimmed code's table (KCODE, the kss lines: the loop's gain at the lock point, where the
# bandwidth, phase margin, jitter and phase step are read): the phase STANDS STILL, as in lock. A
# run a control voltage, ctl held: the stand-in's phase is held NSH cycles at each of NSP values
# 3 ps apart about P0 (from the lowest up, the lowest also through the four warm-up cycles), and
# the charge of the last NSR cycles of each hold is read (their mean). The pump's mirrors do not
# settle inside the pulse, so a cycle's charge depends on the cycles before it: after a phase step
# the first cycle still carries most of the charge of the phase before (at slow, ctl 0.7 V, code 6:
# -2.48 fC one cycle after a 3 ps step, where the phase before held -2.69 fC and the new one holds
# -1.32 fC), and the level settles by about 40 % a cycle after that; the slope between holds from
# their cycles 4 and 5 lay within 0.3 % of that from their cycles 9 and 10 at slow (0.5, 0.7 V)
# and 3.3 % under it at fast (0.7 V), the zero within 0.13 ps (docs/notes/char-kss-standing-phase.md).
# A sweep whose phase moves 3 ps every cycle (the acquisition's table, below) reads every cycle
# right after a step: at slow its mean of the two directions lay 12 to 15 % under the standing
# slope (same note). The zero
# must lie between two inner holds (not beside an end one), or the run is run again (kssCV_again)
# centred on its own zero. P0: in the full set the zero that the acquisition code's sweep at the
# same control voltage read (1.3 to 3.2 ps from the standing zero at the three corners and the
# crossings of docs/sweeps/crossings.md: the note above), so that the holds bracket the zero at
# the first run; in the loop set the preset's own settled error (BLOCKRUNS_P0, from
# benches/loop_presets.txt; 0 where it is not given).
NSP=5; NSH=5; NSR=2
# kss_acq, the acquisition code's table (ACODE, the full set only: the cold start, lock_us, and the
# lock window's held line): a sweep, as the phase moves through the capture. A run a control
# voltage, ctl held, the stand-in's phase sweeping up through seven values
# 3 ps apart (-9 .. +9 ps) and back down through six (+6 .. -9 ps), after four cycles of warm-up
# (the first cycles after the operating point, and a jump of the phase, carry charges of their
# own: against four, three moved kss by up to 0.6 % at typ and 1.9 % at slow, docs/notes/char-cost-
# cut.md); the phase step comes right after each pulse. Both directions, because the charge of a
# cycle depends on the phase of the cycle before: at typ, ctl 0.5 V, the zero sat at +7.0 ps
# sweeping up 3 ps a cycle, +4.2 ps sweeping up 1 ps a cycle and -1.5 ps sweeping down 3 ps a
# cycle, a shift linear in the sweep's rate (docs/notes/char-kss-sweep-direction.md). The mean of
# the two directions' zeros and slopes is the table's.
# Steps of 4 ps (25 a cycle of the stand-in) in both kinds of run: against 3 ps, on the extraction, kss within 1.8 %, the
# zeros within 0.15 ps and the model's bandwidth within 0.6 % at the three corners (at fast once a
# zero next to a sweep's end counts as missed), for 23 % less CPU (docs/notes/char-cost-kss-bracket.md; at 3 ps, at typ on the schematic, kss5 gave kss and ioff
# within 0.4 % and 0.05 % of a run at 2 ps).
# The control voltages: the model interpolates kss and ioff linearly between neighbouring control
# voltages and holds the end values outside the table, so the two that bracket the lock point LCTL
# give it the same kss at the lock point as four (the trim, the loop's gain and bandwidth, the
# phase step: every figure the same to every digit at the three corners on the extraction), but the
# cold start, whose worst divider phase lets ctl travel far from the lock point, then reads the held
# end values: lock_us -4.6 % at slow, over its resolution of 4.5 % (docs/notes/char-cost-kss-
# bracket.md). Two tables, each exact at its code (docs/notes/char-kss-trimmed-code.md, "The
# acquisition code"): the trimmed code KCODE (kss lines) at the
# two control voltages about the lock point, and in the full set the acquisition code ACODE (kss_acq
# lines) at all four, 0.3, 0.5, 0.7 and 0.9 V. The loop set
# (BLOCKRUNS_SET=loop) runs no cold start: the trimmed code's two only.
# An acquisition sweep that does not hold the zero in both directions is run once more (kssacqCV_again), centred
# where its zeros lie (below, before the table is read): one kss run more for each such sweep. The
# acquisition code's sweeps at the two control voltages away from the lock point run after the
# first ones: about 0 ps, or, where its sweep at the nearer of the two about the lock point missed
# its zero about 0 ps, centred where that one runs again (at fast every sweep about 0 ps missed a
# zero near -6 ps), so that fewer run again.
NKW=4; NKP=7
# the trimmed code's control voltages: the two about the lock point (both sets: 0.3 and 0.5 V for a
# lock point below 0.5 V, 0.5 and 0.7 V up to 0.7 V, 0.7 and 0.9 V above); the acquisition's: all four
KSS_CV=$(awk -v c="$LCTL" 'BEGIN { if (c < 0.5) print "3 5"; else if (c < 0.7) print "5 7"; else print "7 9" }')
ACQ_CV=""; [ "$SET" = full ] && ACQ_CV="3 5 7 9"
kss_deck() { # NAME CODE CV P0 [stand]: the kss deck at the pulser's code CODE, ctl 0.CV V, centred on P0 (s): a sweep, or with 'stand' the standing phases
  local c=$2 kqw seq ncyc
  # the charge window: the pulse of the deck's code and 0.3 ns
  kqw=$(lib_calc "0.3e-9 + $(tau_of "$c")")
  # the phase sequence and the cycles after the warm-up: NSP holds of NSH, or up NKP and down NKP - 1
  if [ "${5:-}" = stand ]; then seq="nper=$NSP nset=0 tri=2 nhold=$NSH"; ncyc=$((NSP*NSH))
  else seq="nper=$NKP nset=0 tri=1 nhold=1"; ncyc=$((2*NKP - 1)); fi
  lib_deck "$1" "$ROOT/benches/char/kss.sp" \
    ".param kb0=$((c & 1)) kb1=$(((c >> 1) & 1)) kb2=$(((c >> 2) & 1)) kb3=$(((c >> 3) & 1))" \
    ".param amp=$AMP dly0=$TS1 p0=$4 pstep=3e-12 $seq c0=0.$3 cstep=0 tsw0=$(lib_calc "$TS1 + ($NKW - 1)*$TREF + $kqw + 0.05e-9")" \
    ".param tstep=4e-12 tstop=$(lib_calc "$TS1 + ($NKW + $ncyc)*$TREF + 0.2e-9")"
}
# the first runs: in the full set the acquisition code's sweeps at the trimmed code's two control
# voltages, about 0 ps (kssacqCV; its other two and the trimmed code's standing runs run after
# these, below, each centred on a zero these read); in the loop set the trimmed code's standing
# runs (kssCV), about the preset's settled error
KSS_RUNS=""
if [ "$SET" = full ]; then
  for cv in $KSS_CV; do kss_deck "kssacq$cv" "$ACODE" "$cv" 0; KSS_RUNS="$KSS_RUNS kssacq$cv"; done
else
  P0L=${BLOCKRUNS_P0:-0}
  sane BLOCKRUNS_P0 "$P0L" -15 15
  for cv in $KSS_CV; do kss_deck "kss$cv" "$KCODE" "$cv" "$(lib_calc "$P0L*1e-12")" stand; done
fi
NW=10; DLO=0.080; DSTEP=0.005
# (steps of 20 ps: no tank signal; at typ the same decision in each of the 20 cycles as at 10 and 5 ps)
lib_deck lockwin "$ROOT/benches/char/lockwin.sp" \
  ".param vcm=$VCM dlo=$DLO dstep=$DSTEP n=$NW tc0=$(lib_calc "$TS1 + 0.75*$TREF") tstep=20e-12 tstop=$(lib_calc "$TS1 + (2*$NW + 0.97)*$TREF")"
# both sweeps start about 20 ps inside Tref/2 (the dead zone lies 0 to 70 ps beyond it by design),
# DZSTEP a cycle; copy B's extra pulse comes 0.4 ns after the first sampling edge. Copy B starts half
# a sweep step later than A's mirror image: otherwise both copies' fb edges meet at the same
# instant at cycle DZ0/DZSTEP (the fourth at 5 ps a cycle), and two source breakpoints a rounding error apart stop the
# transient ('timestep too small' at the fast corner; docs/notes/char-pfd-fast-timestep.md).
# Steps of 20 ps (no tank signal): at typ both dead zones within one sweep step (5 ps) of a run at
# 10 ps (lag -0.8 ps, lead -4.1 ps). The sweep: 10 ps a cycle over 15 cycles, to 130 ps beyond
# Tref/2 (the dead zones lay 37 to 92 ps beyond it at the three corners on the tree of commit
# 6181d15); at typ lag -3.4 ps and lead -4.5 ps against 5 ps a cycle over 28 cycles.
# The first sampling edge of the sweep is the run's own: the control block runs to DZPRE with the
# fb sources idle, measures the first rising ref edge after DZMIN (en is high by 0.7 ns), places
# every fb edge from it and runs the sweep from the start (benches/char/pfd.sp); TS1 (the tune
# run's edge, whose ref carries another load) is not used here. The pairing does not rest on the
# placement alone: en does not clear the PFD's flip-flops, and the operating point leaves them in
# a state of the corner's (upr set at typ, dnr set with fast NMOS and slow PMOS), which a three-
# state PFD keeps. Two edges of one input with none of the other between leave it in that input's
# window whatever its state: copy B's extra pulse and its train's first edge (two fb edges) open
# the fb-first window, and copy A's train starts one period later than B's, after two ref edges,
# so that its first fb edge closes a ref-first window and each later one meets the ref edge before
# it. The dead zones are read from cycle DZKA = 3 in copy A (its cycle 2 closes the window the
# first two ref edges opened), DZKB = 2 in copy B, at the same offsets (Tref/2 - 10 ps + 10 ps a
# cycle) in the cycles read as before, over one reference period more; the reading checks the
# pairing in each copy's raw flip-flops first and stops with a message where it is wrong
# (docs/notes/pfd-deadzone-placed-edges.md). The first transient (its own operating point, which
# takes gmin and source stepping) and the extra period cost the run about a third more CPU: at
# fast 41.5 -> 56.5 s, the two decks run side by side.
DZ0=20e-12; DZSTEP=10e-12; NDZ=15
DZMIN=1e-9; DZPRE=$(lib_calc "$DZMIN + 1.5*$TREF")
DZLAG0=$(lib_calc "$TREF/2 - $DZ0"); DZLEAD0=$(lib_calc "$TREF/2 - $DZ0 - $DZSTEP/2"); DZX=0.4e-9
DZKA=3; DZKB=2   # the first cycle read: copy A from cycle 3, copy B from cycle 2 (below)
lib_deck pfd "$ROOT/benches/char/pfd.sp" \
  ".param tfa=1 tfx=1 tfb=1 dstep=$DZSTEP" \
  ".control" "  set noaskquit" "  set wr_singlescale" "  set wr_vecnames" \
  "  tran 20e-12 $DZPRE 0 20e-12" \
  "  meas tran tr0 when v(ref)=$VTH rise=1 td=$DZMIN" \
  "  let tfa = tr0 + $(lib_calc "$TREF + $DZLAG0")" "  let tfx = tr0 + $DZX" "  let tfb = tr0 + $TREF - $DZLEAD0" \
  "  let tend = tr0 + $(lib_calc "($NDZ + 2.5)*$TREF")" \
  "  echo \"tr0 \$&tr0\" > placed.txt" \
  "  alterparam tfa = \$&tfa" "  alterparam tfx = \$&tfx" "  alterparam tfb = \$&tfb" \
  "  reset" \
  "  tran 20e-12 \$&tend 0 20e-12" \
  "  wrdata pfd.wave v(ref) v(fba) v(fbb) v(upa) v(dna) v(upb) v(dnb) i(vca) i(vcb) v(xpfda.upr) v(xpfda.dnr) v(xpfdb.upr) v(xpfdb.dnr)" \
  "  quit" ".endc"
if [ "$SET" = full ]; then   # (the loop set: no divider start and no noise keys)
TEN=1e-9
lib_deck divbias "$ROOT/benches/char/divbias.sp" ".param ten=$TEN tstep=50e-12 tstop=150e-9"
# the chain: steps of 3 ps (33 a cycle of the stand-in; its figure is a start time, not a
# frequency: at typ 21.01 ns against 21.29 ns at 2 ps; 4 ps read 20.92 ns, and the loop model's
# lock_us jumps by a few % with a change of tens of ps in div_start_s, docs/notes/char-cost-cut.md),
# up to DSW after its en (the chain took 21 ns at typ, 34 ns at slow, 16 ns at fast on the tree of
# commit 6181d15, and needs two periods more). The run stops itself once the chain runs: it pauses
# after a count of time points (ngspice's 'stop after N', which sets no breakpoint: 'stop when
# time = T' put one on the step grid and stopped the run with 'timestep too small'), first at DSC
# after en, then every half reference period's worth of points, and ends at the first pause at
# which the last three rising fb_clk edges (read from the samples, a step apart) lie within 2.5 %
# of Tref of each other, which the script's reading (3 %, interpolated) then accepts at that edge
# or an earlier one. The waveform up to the pause is the uninterrupted run's (at typ, 4 ps steps:
# every fb_clk edge the same to 9 digits). A run without a valid edge by then is run again to DSL
# (divstart_long)
DSW=46e-9; DSL=90e-9; DSC=12e-9; DST=3e-12
divstart_deck() { # NAME SPAN
  local ts np n0 ns k=0 ctl=()
  ts=$(lib_calc "$TEN + $2")
  # pauses by count of time points (the step is DST throughout: no breakpoint after en's edge)
  np=$(lib_calc "int($ts/$DST)"); n0=$(lib_calc "int(($TEN + $DSC)/$DST)"); ns=$(lib_calc "int($TREF/2/$DST)")
  ctl=(".control" "  set noaskquit" "  set wr_singlescale" "  set wr_vecnames")
  while [ $((n0 + k*ns)) -lt "$np" ]; do ctl+=("  stop after $((n0 + k*ns))"); k=$((k + 1)); done
  local n=$k
  ctl+=("  run" "  let go = 1" "  repeat $n" "    if go > 0.5"
    "      let n = length(time)"
    "      let hi = v(fb_clk) gt $VTH"
    "      let tr = time[1,n-1]*((hi[1,n-1] - hi[0,n-2]) gt 0.5)"
    "      let e2 = vecmax(tr)"
    "      let tr = tr*(time[1,n-1] lt (e2 - $(lib_calc "$TREF/2")))"
    "      let e1 = vecmax(tr)"
    "      let tr = tr*(time[1,n-1] lt (e1 - $(lib_calc "$TREF/2")))"
    "      let e0 = vecmax(tr)"
    "      if (e0 > 0) & (abs((e2 - e1)/$TREF - 1) < 0.025) & (abs((e1 - e0)/$TREF - 1) < 0.025)"
    "        let go = 0" "      end"
    "      if go > 0.5" "        resume" "      end" "    end" "  end"
    "  wrdata divstart.wave v(div_en) v(fb_clk)" "  quit" ".endc")
  lib_deck "$1" "$ROOT/benches/char/divstart.sp" \
    ".param amp=$AMP ten=$TEN tstep=$DST tstop=$ts" "${ctl[@]}"
}
divstart_deck divstart "$DSW"
# noise: the blocks' .noise, the reference buffer, and the oscillator's impulse sensitivity at the
# lock point (its bias points feed stage 3)
# (a netlist whose sampler and pump cell is flat, as the drawn cell's extraction is, has no
# subcircuit pump: the deck's circuit 1 then takes the pump in its cell, benches/char/noise.sp)
NOISE_BODY="$ROOT/benches/char/noise.sp"
if ! grep -qiE '^\.subckt[[:space:]]+pump[[:space:]]' "$SIGNOFF_NETLIST"; then
  awk '/^\*@inst X1p pump / { next } /^\*@cell X1p / { sub(/^\*@cell /, "*@inst "); n++ } { print } END { exit n != 1 }' \
    "$NOISE_BODY" > noise_body_cell.sp || lib_die "no '*@cell X1p' line in $NOISE_BODY"
  NOISE_BODY="$(pwd)/noise_body_cell.sp"
  echo "blockruns: noise: no .subckt pump in the netlist; the pump is measured in its cell" >&2
fi
lib_deck noise "$NOISE_BODY" ".param vcm=$VCM"
DVDD=0.02
lib_deck refnoise "$ROOT/benches/char/refnoise.sp" ".param dvdd=$DVDD"
lib_run_all isf $KSS_RUNS pfd divstart divbias lockwin noise refnoise
else
  lib_run_all $(for cv in $KSS_CV; do printf ' kss%s' "$cv"; done) pfd lockwin
fi

# ---- kss: charge per cycle into ctl (over whole periods) against the phase at the sampling
# instant, per control voltage
kcharge() { # RUN EDGE: the charge into ctl from sampling edge EDGE to the next one
  local ts tn
  ts=$(awk -v j="$2" 'NR == j + 1 { print $1 }' "$1/err.txt"); tn=$(awk -v j="$2" 'NR == j + 2 { print $1 }' "$1/err.txt")
  [ -n "$ts" ] && [ -n "$tn" ] || lib_die "no sampling edges $2 and $(($2 + 1)) in $1"
  lib_calc "$("$MEAS" mean "$1/kss.wave" --col 'i(vc0)' --from "$ts" --to "$tn" | awk '$1 == "mean" { print $3 }')*($tn - $ts)"
}
kmean() { "$MEAS" mean "$1/kss.wave" --col "$2" --from "$3" --to "$4" | awk '$1 == "mean" { print $3; f = 1 } END { if (!f) exit 1 }' \
  || lib_die "no mean of $2 over $3 .. $4 in $1"; }
kss_edges() { # RUN: its sampling instants and errors (err.txt), its pulses' edges (pr.txt, pf.txt)
  "$MEAS" phase "$1/kss.wave" --clk 'v(ref)' --p 'v(vp)' --n 'v(vn)' --vth "$VTH" --dir rise --last 1 --out "$1/err.txt" > "$1/phase.txt"
  "$MEAS" edges "$1/kss.wave" --p 'v(pul)' --vth "$VTH" --dir rise --count 100 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > "$1/pr.txt"
  "$MEAS" edges "$1/kss.wave" --p 'v(pul)' --vth "$VTH" --dir fall --count 100 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > "$1/pf.txt"
}
kcycle() { # RUN CV EDGE: 'EDGE 0.CV error charge held_mid held_post pulse' of the cycle from sampling edge EDGE
  local r=$1 cv=$2 j=$3 ts er pr pf mid vm vp
  ts=$(awk -v j="$j" 'NR == j + 1 { print $1 }' "$r/err.txt"); er=$(awk -v j="$j" 'NR == j + 1 { print $2 }' "$r/err.txt")
  pr=$(sed -n "${j}p" "$r/pr.txt"); pf=$(sed -n "${j}p" "$r/pf.txt")
  [ -n "$ts" ] && [ -n "$er" ] && [ -n "$pr" ] && [ -n "$pf" ] || lib_die "$r lacks sampling instant or pulse $j"
  mid=$(lib_calc "($pr + $pf)/2")
  vm=$(kmean "$r" vh "$(lib_calc "$mid - 5e-12")" "$(lib_calc "$mid + 5e-12")")
  # (the window must lie after the pulse: on the extraction of commit 9cd783c the pulse of code 8
  # rose 47 / 66 / 35 ps after the sampling edge and ended 342 / 480 / 249 ps after it at typ /
  # slow / fast; at slow code 14 (735 ps) would end about 0.80 ns after it, code 15 about 0.90 ns)
  [ "$(lib_calc "($pf < $ts + 0.9e-9) ? 1 : 0")" = 1 ] || lib_die "$r: pulse $j ends at $pf s, inside the held difference's window (from 0.9 ns after the sampling edge at $ts s)"
  vp=$(kmean "$r" vh "$(lib_calc "$ts + 0.9e-9")" "$(lib_calc "$ts + 1.3e-9")")
  echo "$j 0.$cv $er $(kcharge "$r" "$j") $vm $vp $(lib_calc "$pf - $pr")"
}
kss_read() { # RUN CV: RUN/cycles.txt from its sweep at ctl 0.CV V
  local r=$1 cv=$2 j dir
  kss_edges "$r"
  : > "$r/cycles.txt"
  # cycles NKW+2 .. NKW+NKP sweep up (the first phase, just after the jump from the warm-up's, is
  # not read), cycles NKW+NKP+1 .. NKW+2*NKP-1 sweep down; column 8 says which (+1 up, -1 down)
  for j in $(seq $((NKW + 2)) $((NKW + 2*NKP - 1))); do
    dir=1; [ "$j" -gt $((NKW + NKP)) ] && dir=-1
    echo "$(kcycle "$r" "$cv" "$j") $dir" >> "$r/cycles.txt"
  done
}
kss_read_stand() { # RUN CV: RUN/cycles.txt from its standing run at ctl 0.CV V: a line a hold
  # (the mean of its last NSR cycles, column 8 = 0), each cycle read in RUN/held.txt (column 8 =
  # the hold, 0 first)
  local r=$1 cv=$2 i j
  kss_edges "$r"
  : > "$r/cycles.txt"; : > "$r/held.txt"
  # hold i: cycles NKW + i*NSH + 1 .. NKW + (i + 1)*NSH (hold 0 also the warm-up's NKW before)
  for i in $(seq 0 $((NSP - 1))); do
    for j in $(seq $((NKW + (i + 1)*NSH - NSR + 1)) $((NKW + (i + 1)*NSH))); do
      echo "$(kcycle "$r" "$cv" "$j") $i" >> "$r/held.txt"
    done
  done
  awk '{ k = $8; n[k]++; j[k] = $1; cv = $2; for (c = 3; c <= 7; c++) m[k, c] += $c }
    END { for (k = 0; k in n; k++) { printf "%d %s", j[k], cv; for (c = 3; c <= 7; c++) printf " %.6e", m[k, c]/n[k]; printf " 0\n" } }' \
    "$r/held.txt" > "$r/cycles.txt"
  [ "$(wc -l < "$r/cycles.txt")" = "$NSP" ] || lib_die "$r: $NSP holds not read ($r/held.txt)"
}
# each direction of a sweep, or the holds of a standing run: the zero where the charge rises
# through zero with the phase, nearest zero phase, and a line through the three cycles (holds) nearest it (charge per radian, and at zero error,
# over their mean pulse width); printed as 'k q0 tau zero_ps' (reads $r and $cv)
kline() { # DIR (+1 up, -1 down; 0 the holds of a standing run)
  awk -v d="$1" '$8 == d' "$r/cycles.txt" | sort -g -k3 | awk -v ft="$FT" -v cv="0.$cv" -v dir="$1" '
    BEGIN { n = 0 }
    { pe[n] = $3; q[n] = $4; tau[n] = $7; n++ }
    END {
      if (n < 3) exit 1
      for (i = 1; i < n; i++) if (q[i - 1] < 0 && q[i] >= 0) { z = pe[i - 1] - q[i - 1]*(pe[i] - pe[i - 1])/(q[i] - q[i - 1]); if (!f || z*z < zb*zb) zb = z; f = 1 }
      # no zero inside the sweep: the three cycles of least charge, where the charge comes nearest it
      if (!f) { b = 0; for (i = 1; i < n; i++) if (q[i]*q[i] < q[b]*q[b]) b = i; zb = pe[b]
        printf "# kss at %s V, sweep %s: the charge does not cross zero within the sweep; line through the three cycles nearest it\n", cv, dir > "/dev/stderr" }
      for (k = 0; k < 3; k++) { b = -1; for (i = 0; i < n; i++) if (!u[i] && (b < 0 || (pe[i] - zb)^2 < (pe[b] - zb)^2)) b = i; u[b] = 1
        th = 2*3.14159265358979*ft*pe[b]*1e-12; sx += th; sy += q[b]; sxx += th*th; sxy += th*q[b]; st += tau[b] }
      dd = 3*sxx - sx^2; if (dd <= 0) exit 1
      k = (3*sxy - sx*sy)/dd; q0 = (sy - k*sx)/3; t = st/3
      if (k <= 0) exit 1
      printf "%.6e %.6e %.6e %.4f\n", k, q0, t, -q0/k/(2*3.14159265358979*ft)*1e12
    }'
}
# A sweep whose charge does not rise through zero in both directions does not hold the detector's
# zero (on the drawn cell's extraction at fast the sweep about 0 ps missed it at every control
# voltage: docs/notes/char-kss-sweep-placed.md): it is run again (RUN_again), the same sweep centred
# on the mean of the zeros of its two directions (where one has none, the zero of its line through
# its three cycles of least charge: kline above), and read from that run; the first run is kept
# where it ran (its CPU time counts; LIB_REUSE=1 keeps both). A sweep is run again once at most.
# A zero between a direction's end cycle and its neighbour counts as missed too: the line through
# the three cycles nearest it then has all but one on one side, where the charge curve bends (at
# fast, 0.7 V, at 4 ps steps: a zero 0.11 ps inside the sweep's end gave a slope 2.2 times the one
# of the sweep run again about it: docs/notes/char-cost-kss-bracket.md).
kss_has_zero() { # RUN: whether RUN's charge rises through zero in both directions, away from the ends
  awk '{ print $8, $3, $4 }' "$1/cycles.txt" | sort -k1,1g -k2,2g | awk '
    { k = $1; i = n[k]++; q[k, i] = $3 }
    END { for (k in n) for (i = 2; i < n[k] - 1; i++) if (q[k, i - 1] < 0 && q[k, i] >= 0) f[k] = 1
          exit !(f[1] && f[-1]) }'
}
kss_zero() { # RUN CV: the mean of the zeros of its two directions' lines (ps, 2 decimals)
  local r=$1 cv=$2 up dn
  up=$(kline 1 2>/dev/null) || lib_die "no kss line from the upward sweep of $r ($r/cycles.txt)"
  dn=$(kline -1 2>/dev/null) || lib_die "no kss line from the downward sweep of $r ($r/cycles.txt)"
  awk -v u="$up" -v w="$dn" 'BEGIN { split(u, a, " "); split(w, b, " "); printf "%.2f\n", (a[4] + b[4])/2 }'
}
# A standing run holds the zero where its charge rises through zero between two inner holds (a
# zero beside an end hold leaves the line through the three holds nearest it with all but one on
# one side, as for a sweep above); else it is run again once, centred on its own line's zero
kss_has_zero_stand() { # RUN
  awk '$8 == 0 { print $3, $4 }' "$1/cycles.txt" | sort -g -k1,1 | awk '
    { q[n++] = $2 }
    END { for (i = 2; i < n - 1; i++) if (q[i - 1] < 0 && q[i] >= 0) f = 1; exit !f }'
}
kss_zero_stand() { # RUN CV: its holds' line's zero (ps, 2 decimals)
  local r=$1 cv=$2 l
  l=$(kline 0 2>/dev/null) || lib_die "no kss line from the holds of $r ($r/cycles.txt)"
  awk -v u="$l" 'BEGIN { split(u, a, " "); printf "%.2f\n", a[4] }'
}
# the runs' codes, and the run that each table reads (RUN, or RUN_again)
declare -A KSS_CODE KSS_FINAL
for cv in $KSS_CV; do KSS_CODE[kss$cv]=$KCODE; done
for cv in $ACQ_CV; do KSS_CODE[kssacq$cv]=$ACODE; done
rm -f kss_table_again.txt kss_acq_again.txt
: > kss_table_again.txt; : > kss_acq_again.txt
kss_check() { # KIND RUN...: read each run (KIND sweep or stand); those that miss their zero get a
  # deck RUN_again (listed in KSS_AGAIN)
  local kind=$1 r cv zc what f
  shift
  for r in "$@"; do
    cv=${r##*kss}; cv=${cv#acq}
    if [ "$kind" = stand ]; then kss_read_stand "$r" "$cv"; else kss_read "$r" "$cv"; fi
    KSS_FINAL[$r]=$r
    # (a run that holds its zero has no run again: one left by an earlier run, LIB_REUSE=1, goes)
    if [ "$kind" = stand ]; then
      if kss_has_zero_stand "$r"; then rm -rf "${r}_again"; continue; fi
      zc=$(kss_zero_stand "$r" "$cv"); what="standing run"; f=kss_table_again.txt
    else
      if kss_has_zero "$r"; then rm -rf "${r}_again"; continue; fi
      zc=$(kss_zero "$r" "$cv"); what="sweep"; f=kss_acq_again.txt
    fi
    echo "# kss at 0.$cv V, code ${KSS_CODE[$r]}: the $what about $(kss_p0 "$r") ps holds no zero $([ "$kind" = stand ] && echo "between two inner holds" || echo "in one direction or both"); run again about $zc ps" >> "$f"
    echo "blockruns: $r (0.$cv V, code ${KSS_CODE[$r]}): its $what holds no zero; run again centred on $zc ps" >&2
    kss_deck "${r}_again" "${KSS_CODE[$r]}" "$cv" "$(lib_calc "$zc*1e-12")" "$([ "$kind" = stand ] && echo stand)"
    KSS_AGAIN="$KSS_AGAIN ${r}_again"
    KSS_FINAL[$r]=${r}_again
  done
}
kss_p0() { awk '$1 == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^p0=/) { sub(/^p0=/, "", $i); printf "%.2f\n", $i*1e12 } }' "$1/run.sp"; }
KSS_AGAIN=""
STAND_RUNS=""
KSS_NEXT=""
if [ "$SET" = full ]; then
  # shellcheck disable=SC2086
  kss_check sweep $KSS_RUNS
  # the trimmed code's standing runs, each centred on the zero of the acquisition code's sweep at
  # its control voltage (the mean of its two directions' lines, where it runs again too)
  for cv in $KSS_CV; do
    z0=$(kss_zero "kssacq$cv" "$cv")
    echo "# kss at 0.$cv V, code $KCODE: the standing run centred on $z0 ps, the zero of the acquisition code's sweep at 0.$cv V" >> kss_table_again.txt
    kss_deck "kss$cv" "$KCODE" "$cv" "$(lib_calc "$z0*1e-12")" stand
    STAND_RUNS="$STAND_RUNS kss$cv"
  done
  # the acquisition code's other control voltages: about 0 ps, but where the first sweep at this code
  # at the nearer of the lock point's two missed its zero about 0 ps, centred where that one runs
  # again (the mean of its two directions' lines); they run with the first sweeps' reruns
  for cv in $ACQ_CV; do
    [[ " $KSS_CV " == *" $cv "* ]] && continue
    nb=$(awk -v c="$cv" -v l="$KSS_CV" 'BEGIN { n = split(l, a, " "); b = a[1]; for (i = 2; i <= n; i++) if ((a[i] - c)^2 < (b - c)^2) b = a[i]; print b }')
    if kss_has_zero "kssacq$nb"; then
      kss_deck "kssacq$cv" "$ACODE" "$cv" 0
    else
      z0=$(kss_zero "kssacq$nb" "$nb")
      echo "# kss at 0.$cv V, code $ACODE: the sweep centred on $z0 ps, where the sweep at 0.$nb V at this code runs again" >> kss_acq_again.txt
      kss_deck "kssacq$cv" "$ACODE" "$cv" "$(lib_calc "$z0*1e-12")"
    fi
    KSS_NEXT="$KSS_NEXT kssacq$cv"
  done
  # the reruns of the first sweeps, the other sweeps and the standing runs
  # shellcheck disable=SC2086
  lib_run_all $KSS_AGAIN $KSS_NEXT $STAND_RUNS
  for r in $KSS_AGAIN; do cv=${r%_again}; cv=${cv##*kss}; cv=${cv#acq}; kss_read "$r" "$cv"; done
  KSS_AGAIN=""
  # shellcheck disable=SC2086
  kss_check sweep $KSS_NEXT
else
  for cv in $KSS_CV; do STAND_RUNS="$STAND_RUNS kss$cv"; done
fi
# shellcheck disable=SC2086
kss_check stand $STAND_RUNS
if [ -n "$KSS_AGAIN" ]; then
  # shellcheck disable=SC2086
  lib_run_all $KSS_AGAIN
  for r in $KSS_AGAIN; do
    cv=${r%_again}; cv=${cv##*kss}
    case "$r" in kssacq*) kss_read "$r" "${cv#acq}" ;; *) kss_read_stand "$r" "$cv" ;; esac
  done
fi
# kss_write KEY CODE TAU CVS PREFIX OUT KIND: the table's lines (KEY cv kss ioff) and their
# comments, from the final runs PREFIXcv (KIND sweep or stand), appended to OUT; their cycles (a
# standing run's holds) into PREFIX_cycles.txt (the held difference's fits below)
kss_write() {
  local key=$1 code=$2 tk=$3 cvs=$4 pre=$5 out=$6 kind=$7 up dn cv r
  : > "${pre}_cycles.txt"
  for cv in $cvs; do
    r=${KSS_FINAL[$pre$cv]}
    cat "$r/cycles.txt" >> "${pre}_cycles.txt"
    if [ "$kind" = stand ]; then
      up=$(kline 0 2>>"$out") || lib_die "no kss line from the holds of $r ($r/cycles.txt)"
      dn=$up
    else
      up=$(kline 1 2>>"$out") || lib_die "no kss line from the upward sweep of $r ($r/cycles.txt)"
      dn=$(kline -1 2>>"$out") || lib_die "no kss line from the downward sweep of $r ($r/cycles.txt)"
    fi
    # the standing run's line, or the mean of a sweep's two directions: slope (kss) and zero; ioff
    # = -kss * the zero (in radians);
    # both over tau(code) of the tau run, the width the model multiplies them by at that code, so
    # that the model's charge per cycle at the table's code is the one measured here. The run's own
    # pulse (the mean of the cycles read) must be within 3 % of it, half the smallest step between
    # two neighbouring codes' widths (7 %, codes 0 and 1): a deck at another code stops here (on the
    # extraction of commit 9cd783c at code 8 the runs' pulse read 0.6 to 1.3 % under tau(8)).
    awk -v key="$key" -v cv="0.$cv" -v ft="$FT" -v u="$up" -v w="$dn" -v tk="$tk" -v code="$code" -v kind="$kind" \
        -v p0="$(kss_p0 "$r")" -v nsp="$NSP" -v nsh="$NSH" -v nsr="$NSR" 'BEGIN {
        split(u, a, " "); split(w, b, " ")
        k = (a[1] + b[1])/2; t = (a[3] + b[3])/2; z = (a[4] + b[4])/2
        th = 2*3.14159265358979*ft*z*1e-12
        if (!(tk > 0) || t/tk < 0.97 || t/tk > 1.03) {
          printf "blockruns: %s at %s V: the runs'"'"' pulse %.4g s is not within 3 %% of tau(%d) = %.4g s\n", key, cv, t, code, tk > "/dev/stderr"; exit 1 }
        if (kind == "stand")
          printf "# %s at %s V: the phase held still %d cycles at each of %d phases 3 ps apart about %+.2f ps, the last %d of each read: zero %+.2f ps, slope %.3g C/rad (the three holds nearest the zero); pulse %.1f ps in the runs, tau(%d) %.1f ps\n", key, cv, nsh, nsp, p0, nsr, z, k, t*1e12, code, tk*1e12
        else
          printf "# %s at %s V: zero %+.2f ps sweeping up, %+.2f ps down (3 ps a cycle), mean %+.2f ps; slope %.3g and %.3g C/rad; pulse %.1f ps in the runs, tau(%d) %.1f ps\n", key, cv, a[4], b[4], z, a[1], b[1], t*1e12, code, tk*1e12
        printf "%s %s %.6e %.6e\n", key, cv, k/tk, -k*th/tk
      }' >> "$out" || lib_die "no $key line at 0.$cv V (above)"
  done
}
cp kss_table_again.txt kss_table.txt
kss_write kss "$KCODE" "$TAUK" "$KSS_CV" kss kss_table.txt stand
[ "$(grep -c '^kss ' kss_table.txt)" = "$(echo $KSS_CV | wc -w)" ] || lib_die "kss needs one line a control voltage ($KSS_CV)"
: > kss_acq_table.txt
if [ "$SET" = full ]; then
  cp kss_acq_again.txt kss_acq_table.txt
  kss_write kss_acq "$ACODE" "$TAUA" "$ACQ_CV" kssacq kss_acq_table.txt sweep
  [ "$(grep -c '^kss_acq ' kss_acq_table.txt)" = 4 ] || lib_die "kss_acq needs one line a control voltage ($ACQ_CV)"
fi
# the held difference against the phase: at mid-pulse (the pump's input: sampler_v_per_rad, from
# the trimmed code's standing runs' holds, the code of the jitter estimate) and after the pulse (what the lock
# comparator reads: the lock window, from the acquisition code's sweeps in the full set, the code
# at which the logic declares lock, lock_us; the loop set's from its trimmed code's)
fitline() { # COLUMN FILE: slope (V per s of phase error) and value at zero error, cycles within 6 ps
  awk -v c="$1" '$3*$3 <= 36 { x = $3*1e-12; y = $c; n++; sx += x; sy += y; sxx += x*x; sxy += x*y }
    END { d = n*sxx - sx^2; if (n < 3 || d <= 0) exit 1; k = (n*sxy - sx*sy)/d; printf "%.6e %.6e\n", k, (sy - k*sx)/n }' "$2" \
    || lib_die "no line through column $1 of $2"
}
read -r SV_MID V0_MID <<<"$(fitline 5 kss_cycles.txt)"
LW_CYCLES=kss_cycles.txt; [ "$SET" = full ] && LW_CYCLES=kssacq_cycles.txt
read -r SV_POST V0_POST <<<"$(fitline 6 "$LW_CYCLES")"
read -r SV_POST_K V0_POST_K <<<"$(fitline 6 kss_cycles.txt)"
# (its magnitude: the held sp - sn falls as the oscillator is late)
SAMPLER_V_PER_RAD=$(lib_calc "($SV_MID < 0 ? -($SV_MID) : $SV_MID)/(2*3.14159265358979*$FT)")

# ---- lock window: volts of held difference (lockwin run), then a phase error through the held slope
"$MEAS" edges lockwin/lockwin.wave --p 'v(ref)' --vth "$VTH" --dir rise --count 100 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > lockwin/edges.txt
: > lockwin/win.txt
for j in $(seq 2 $((2*NW + 1))); do
  t=$(sed -n "${j}p" lockwin/edges.txt); [ -n "$t" ] || lib_die "the lock-window run lacks edge $j"
  w=$("$MEAS" mean lockwin/lockwin.wave --col 'v(win)' --from "$(lib_calc "$t + 0.8*$TREF")" --to "$(lib_calc "$t + 0.95*$TREF")" | awk '$1 == "mean" { print $3 }')
  [ -n "$w" ] || lib_die "no win level after edge $j"
  if [ "$j" -le $((NW + 1)) ]; then d=$(lib_calc "$DLO + ($j - 2)*$DSTEP"); else d=$(lib_calc "-($DLO + ($j - $NW - 2)*$DSTEP)"); fi
  echo "$d $(lib_calc "($w > $VTH) ? 1 : 0")" >> lockwin/win.txt
done
winedge() { # SIGN (1 or -1): the window edge in volts on that side, midway between the last 0 and the first 1
  awk -v sg="$1" -v st="$DSTEP" '$1*sg > 0 { n++; if ($2 == 1 && !f) { f = 1; e = $1 - sg*st/2; if (n == 1) exit 1 } }
    END { if (!f) exit 1; printf "%.6g\n", e }' lockwin/win.txt || lib_die "the lock window's edge on side $1 lies outside the sweep"
}
WIN_HI=$(winedge 1); WIN_LO=$(winedge -1)
LW_HI=$(lib_calc "($WIN_HI - $V0_POST)/$SV_POST")
LW_LO=$(lib_calc "($WIN_LO - $V0_POST)/$SV_POST")
# the model's keys: both edges in phase error, the lower first (the held difference falls as the
# oscillator is late, so the upper volt edge WIN_HI gives the lower phase edge; min and max hold
# for either sign of the slope), and the held line's own zero, lock_held_zero_s (the window's centre)
LOCK_WINDOW_LO=$(lib_calc "($LW_LO < $LW_HI) ? $LW_LO : $LW_HI")
LOCK_WINDOW_HI=$(lib_calc "($LW_LO < $LW_HI) ? $LW_HI : $LW_LO")
LW_ZERO=$(lib_calc "-($V0_POST)/$SV_POST")
# (the same edges through the trimmed code's held line, for the comment of params.txt)
LOCK_WINDOW_K="$(lib_calc "($WIN_LO - $V0_POST_K)/$SV_POST_K") .. $(lib_calc "($WIN_HI - $V0_POST_K)/$SV_POST_K")"

# ---- helper dead zone: the first cycle whose pump charge passes QTH as the offset grows, lag
# (copy A, up, charge into ctl) and lead (copy B, dn, charge out of ctl)
QTH=0.5e-15
# ref edges from the run's own first sampling edge (tr0 of pfd/placed.txt: the first rising ref
# edge after DZMIN), which placed both fb trains
TR0=$(awk '$1 == "tr0" && $2 ~ /^[0-9.eE+-]+$/ { print $2; f = 1 } END { exit !f }' pfd/placed.txt 2>/dev/null) \
  || lib_die "no measured first sampling edge in pfd/placed.txt"
"$MEAS" edges pfd/pfd.wave --p 'v(ref)' --vth "$VTH" --dir rise --from "$DZMIN" --count 1000 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > pfd/ref.txt
"$MEAS" edges pfd/pfd.wave --p 'v(fba)' --vth "$VTH" --dir rise --count 1000 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > pfd/fba.txt
"$MEAS" edges pfd/pfd.wave --p 'v(fbb)' --vth "$VTH" --dir rise --count 1000 | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > pfd/fbb.txt
nref=$(wc -l < pfd/ref.txt)
[ "$nref" -ge $((NDZ + 3)) ] || lib_die "the dead-zone run has $nref rising ref edges after $DZMIN s, not $((NDZ + 3)) (pfd/ref.txt)"
# the placement: the sweep's first ref edge is the one measured in the first transient, and the
# trains' first edges sit at their offsets from it (each within 2 ps: the fb sources' 100 ohm and
# the reading's interpolation; the sweep steps 10 ps)
R1=$(sed -n 1p pfd/ref.txt)
near() { [ "$(lib_calc "($1 - ($2) < 2e-12 && ($2) - $1 < 2e-12) ? 1 : 0")" = 1 ]; }
near "$R1" "$TR0" || lib_die "the dead-zone sweep's first ref edge ($R1 s) is not the measured one ($TR0 s): no dead zone read"
FA1=$(sed -n 1p pfd/fba.txt); FB1=$(awk -v t="$(lib_calc "$R1 + $DZX + 0.1e-9")" '$1 > t { print; exit }' pfd/fbb.txt)
near "${FA1:-0}" "$(lib_calc "$R1 + $TREF + $DZLAG0")" || lib_die "copy A's first fb edge (${FA1:-none} s) is not at the first ref edge + $(lib_calc "$TREF + $DZLAG0") s ($R1 s): no dead zone read"
near "${FB1:-0}" "$(lib_calc "$R1 + $TREF - $DZLEAD0")" || lib_die "copy B's first train edge (${FB1:-none} s) is not at the first ref edge + $(lib_calc "$TREF - $DZLEAD0") s ($R1 s): no dead zone read"
# the pairing, in each copy's raw flip-flops (upr set by ref, dnr by fb; both cleared by the
# reset): copy A's fb edge of cycle k must meet ref edge k before it (upr and dnr low before ref
# edge k, upr high and dnr low before the fb edge); copy B's fb edge of cycle k must meet ref edge
# k + 1 after it (upr and dnr low before the fb edge, dnr high and upr low before ref edge k + 1).
# Each level is the mean over 80 ps ending 40 ps before the edge, and must be within a quarter of
# vdd of its rail. Copy A from cycle DZKA = 3, copy B from cycle DZKB = 2, as their dead zones (see
# the deck above: the cycles before carry the enable kick and the edges that set the pairing).
lvl() { # COL T: the mean of COL over T - 120 ps .. T - 40 ps, as 1 (high), 0 (low) or x
  local m
  m=$("$MEAS" mean pfd/pfd.wave --col "$1" --from "$(lib_calc "$2 - 0.12e-9")" --to "$(lib_calc "$2 - 0.04e-9")" | awk '$1 == "mean" { print $3 }')
  [ -n "$m" ] || lib_die "no mean of $1 before $2 s in pfd/pfd.wave"
  lib_calc "($m > 0.75*$VDD) ? 1 : (($m < 0.25*$VDD) ? 0 : -1)" | sed 's/^-1$/x/'
}
pairing() { # COPY(a|b) T: the state 'upr dnr' of that copy before T, as two digits
  local u d
  u=$(lvl "v(xpfd$1.upr)" "$2") || exit 2
  d=$(lvl "v(xpfd$1.dnr)" "$2") || exit 2
  echo "$u$d"
}
: > pfd/cycles.txt
: > pfd/pairing.txt
for k in $(seq 1 $((nref - 1))); do
  r0=$(sed -n "${k}p" pfd/ref.txt); r1=$(sed -n "$((k + 1))p" pfd/ref.txt)
  qa=$(lib_calc "$("$MEAS" mean pfd/pfd.wave --col 'i(vca)' --from "$r0" --to "$r1" | awk '$1 == "mean" { print $3 }')*($r1 - $r0)")
  fa=$(awk -v r="$r0" '$1 > r { print; exit }' pfd/fba.txt)
  lag=$(awk -v r="$r0" '$1 > r { printf "%.6g\n", $1 - r; exit }' pfd/fba.txt)
  # copy B: from its fb edge in this period (its dn pulse ends at the next ref edge r1, or just after)
  fb=$(awk -v r0="$r0" -v r1="$r1" '$1 > r0 && $1 < r1 { print $1; exit }' pfd/fbb.txt)
  qb=0; lead=0
  if [ -n "$fb" ]; then
    lead=$(lib_calc "$r1 - $fb")
    qb=$(lib_calc "$("$MEAS" mean pfd/pfd.wave --col 'i(vcb)' --from "$fb" --to "$(lib_calc "$fb + 0.9*$TREF")" | awk '$1 == "mean" { print $3 }')*0.9*$TREF")
  fi
  echo "$k ${lag:-0} $lead $qa $qb" >> pfd/cycles.txt
  if [ "$k" -ge "$DZKA" ]; then
    [ -n "$fa" ] && [ "$(lib_calc "($fa < $r1) ? 1 : 0")" = 1 ] || lib_die "copy A has no fb edge between ref edges $k and $((k + 1)) (pfd/fba.txt): the pairing is wrong, no dead zone read"
    pa0=$(pairing a "$r0") || exit 2; pa1=$(pairing a "$fa") || exit 2
    echo "$k A before_ref=$pa0 before_fb=$pa1" >> pfd/pairing.txt
    [ "$pa0 $pa1" = "00 10" ] || lib_die "copy A's fb edge of cycle $k does not meet ref edge $k before it (upr dnr $pa0 before the ref edge, $pa1 before the fb edge; want 00, 10): the pairing is wrong, no dead zone read (pfd/pairing.txt)"
  fi
  if [ "$k" -ge "$DZKB" ]; then
    [ -n "$fb" ] || lib_die "copy B has no fb edge between ref edges $k and $((k + 1)) (pfd/fbb.txt): the pairing is wrong, no dead zone read"
    pb0=$(pairing b "$fb") || exit 2; pb1=$(pairing b "$r1") || exit 2
    echo "$k B before_fb=$pb0 before_next_ref=$pb1" >> pfd/pairing.txt
    [ "$pb0 $pb1" = "00 01" ] || lib_die "copy B's fb edge of cycle $k does not meet ref edge $((k + 1)) after it (upr dnr $pb0 before the fb edge, $pb1 before the ref edge; want 00, 01): the pairing is wrong, no dead zone read (pfd/pairing.txt)"
  fi
done
dzfirst() { # K0 LAGCOL QCOL SIGN: the offset midway between the last cycle without a pulse and the
  # first with one, from cycle K0 (DZKA for copy A, DZKB for copy B: the cycles the pairing holds)
  awk -v k0="$1" -v c="$2" -v qc="$3" -v sg="$4" -v th="$QTH" '$1 >= k0 && $c > 0 && !f { if ($qc*sg > th) { f = 1; if (!n) exit 1; printf "%.6g\n", ($c + last)/2 } else { last = $c; n++ } }
    END { if (!f) exit 1 }' pfd/cycles.txt
}
DZ_LAG=$(dzfirst "$DZKA" 2 4 1) || lib_die "no lag dead-zone edge inside the sweep (pfd/cycles.txt)"
DZ_LEAD=$(dzfirst "$DZKB" 3 5 -1) || lib_die "no lead dead-zone edge inside the sweep (pfd/cycles.txt)"

# ---------------------------------------------------------------- the loop set: params_step.txt
# The keys of the model's phase step (nossclk_model step, model/README.md) at the loop bench's
# preset: the measured bands' tuning (no derived band), hold, kss at the two control voltages
# about the lock point, tau, the filter node, the helper's currents and dead zones, the lock
# window. No div_start_s and no noise key: `nossclk_model run` refuses the file (it needs every
# band and div_start_s), `nossclk_model step` takes it.
if [ "$SET" = loop ]; then
  sane lpf_r_ohm "$LPF_R" 1e3 1e5; sane lpf_c1_f "$LPF_C1" 1e-12 1e-10; sane lpf_c2_f "$LPF_C2" 1e-13 1e-11
  sane ctl_extra_f "$CTL_EXTRA" 0 2e-12; sane ctl_leak_a "$CTL_LEAK" -1e-7 1e-7
  sane hold_v "$HOLD_V" 0.2 1.0; sane hold_r_ohm "$HOLD_R" 1e3 1e6
  sane fll_i_up_a "$FLL_UP" 5e-6 5e-4; sane fll_i_dn_a "$FLL_DN" 5e-6 5e-4
  sane fll_dz_lag_s "$DZ_LAG" 0.3e-9 3e-9; sane fll_dz_lead_s "$DZ_LEAD" 0.3e-9 3e-9
  lock_window_sane
  while read -r _ c t; do sane "tau $c" "$t" 20e-12 3e-9; done < tau/tau.txt
  grep -q "^tau $BLOCKRUNS_PTRIM " tau/tau.txt || lib_die "no tau of code $BLOCKRUNS_PTRIM"
  grep '^kss' kss_table.txt | while read -r _ c k io; do sane "kss $c" "$k" 1e-8 1e-3; sane "ioff $c" "$io" -1e-3 1e-3; done
  for c in $MEASURED; do
    awk '$1 == "tune" { n++; if ($4 < 5e9 || $4 > 15e9 || (n > 1 && $4 <= p)) exit 1; p = $4 } END { if (n < 8) exit 1 }' "band$c.txt" \
      || lib_die "the tuning curve of band $c is short, out of range or not rising (band$c.txt)"
  done
  params_common ", the loop set (BLOCKRUNS_SET=loop, preset band $BLOCKRUNS_BANK, trim code $BLOCKRUNS_PTRIM): written by benches/blockruns.sh (keys: model/PARAMS.md); for nossclk_model step only" \
    "no other band" "$MEASURED" > params_step.tmp
  mv params_step.tmp params_step.txt
  CPU=$(lib_cpu_total)
  echo "char_core_min = $(lib_calc "$CPU/60")"
  echo "char_runs = $(ls -d */ | wc -l)"
  echo "lock_band = $LBAND"
  echo "lock_ctl_v = $LCTL"
  echo "tank_amp_v = $AMP"
  return 0
fi

# ---- divider start: (1) div_en's mid crossing to ib_d1 at 95 % of its end value (the bias's
# turn-on), plus (2) the dividers' en to the first fb_clk edge after which two periods are
# within 3 % of 32 oscillator periods, with their currents on
den50() { "$MEAS" edges "$1/divstart.wave" --p 'v(div_en)' --vth "$VTH" --dir rise --count 1 | awk '$1 == "t1" { print $3 }'; }
TEN1=$(den50 divbias); TEN2=$(den50 divstart)
[ -n "$TEN1" ] && [ -n "$TEN2" ] || lib_die "div_en never rose in a divider run"
# each output's current (into its diode); the latest of the three last 95 % crossings after div_en
# (an output div_en does not switch is at its end value from the start: 0)
DIV_IB=0
for o in 1 2 3; do
  iend=$("$MEAS" mean divbias/divstart.wave --col "i(v${o}d)" --from 140e-9 --to 150e-9 | awk '$1 == "mean" { print $3 }')
  [ -n "$iend" ] || lib_die "no end current of ib_d$o in the divider bias run"
  t95=$(awk -v c=$((o + 2)) -v t0="$TEN1" -v th="$(lib_calc "0.95*$iend")" -v e="$iend" 'NR > 1 && $1 >= t0 {
      on = (e > 0) ? ($c >= th) : ($c <= th); if (!on) last = $1; n++ }
    END { if (!n) exit 1; if (last == "") print 0; else printf "%.6g\n", last - t0 }' divbias/divstart.wave) \
    || lib_die "no rows after div_en in the divider bias run"
  DIV_IB=$(lib_calc "($t95 > $DIV_IB) ? $t95 : $DIV_IB")
done
div_chain() { # RUN: en to the first fb_clk edge after which two periods are within 3 % of Tref
  "$MEAS" edges "$1/divstart.wave" --p 'v(fb_clk)' --vth "$VTH" --dir rise --from "$TEN2" --count 100 \
  | awk -v t0="$TEN2" -v tr="$TREF" '$1 ~ /^t[0-9]+$/ { t[n++] = $3 }
    END { for (i = 0; i + 2 < n; i++) { a = (t[i+1] - t[i])/tr; b = (t[i+2] - t[i+1])/tr
            if (a > 0.97 && a < 1.03 && b > 0.97 && b < 1.03) { printf "%.6g\n", t[i] - t0; exit } }
          exit 1 }'
}
DIV_RUN=divstart
if ! DIV_CHAIN=$(div_chain divstart); then
  echo "$LIB_WHO: no valid fb_clk edge within $DSW s of the dividers' en: divstart_long runs to $DSL s" >&2
  divstart_deck divstart_long "$DSL"
  lib_run_all divstart_long
  DIV_RUN=divstart_long
  TEN2=$(den50 divstart_long); [ -n "$TEN2" ] || lib_die "div_en never rose in divstart_long"
  DIV_CHAIN=$(div_chain divstart_long) || lib_die "no valid fb_clk edge within the divider run"
fi
DIV_START=$(lib_calc "$DIV_IB + $DIV_CHAIN")

# ---------------------------------------------------------------- noise
# ngspice has no periodic noise analysis and its devices are silent in a transient: every noise
# figure here is an estimate from .noise at bias points, combined with sensitivities measured in
# transients (model/PARAMS.md says how for each).
spec_at() { # FILE F: the density (column 2, per rtHz) at F, interpolated in log-log, squared (nossclk_meas density)
  local v
  v=$("$MEAS" density "$1" --at "$2" | awk '$1 == "density2" { print $3 }') || v=
  [ -n "$v" ] || lib_die "no density at $2 Hz in $1"
  echo "$v"
}
# pump on: white level at 100 MHz; flicker corner where the density is twice it, interpolated
# between the sweep's points either side (nossclk_meas flicker; it fails where there is none)
PUMP_FIG=$("$MEAS" flicker noise/noise_pump.txt --white-at 1e8) || lib_die "no flicker corner in noise/noise_pump.txt"
PUMP_W=$(awk '$1 == "white2" { print $3 }' <<<"$PUMP_FIG")
PUMP_FC=$(awk '$1 == "flicker_corner_hz" { print $3 }' <<<"$PUMP_FIG")
[ -n "$PUMP_W" ] && [ -n "$PUMP_FC" ] || lib_die "no white level or flicker corner from nossclk_meas flicker"
# sampler: the whole band's noise on sp - sn while tracking is what a hold freezes
SAMPLER_V2=$(awk '$1 == "sampler_v2" { print $2 }' noise/noise_tot.txt)
[ -n "$SAMPLER_V2" ] || lib_die "no sampler noise in noise/noise_tot.txt"
# bias into the vco, at 1 MHz (in the loop's band), and the vco's sensitivity to it (the isf run's
# three static windows after its kicks: before, during and after the ib step)
BIAS_S=$(spec_at noise/noise_bias.txt 1e6)
fwin() { "$MEAS" freq isf/isf.wave --p 'v(tp)' --n 'v(tn)' --from "$1" --to "$2" | awk '$1 == "f_ghz" { print $3*1e9 }'; }
FA=$(fwin "$SWA" "$(lib_calc "$SWA + $WS")")
FB=$(fwin "$(lib_calc "$TSA + 0.55e-9")" "$TSB")
FC=$(fwin "$(lib_calc "$TSB + 0.55e-9")" "$TSE")
[ -n "$FA" ] && [ -n "$FB" ] && [ -n "$FC" ] || lib_die "no frequency in the ib-step windows of the isf run"
SENS_IB=$(lib_calc "($FB - ($FA + $FC)/2)/$DIB")
# reference buffer: each edge samples the noise on the first stage's output n1, which .noise
# integrates over its whole band (1 kHz to 1 THz, where it has rolled off), over n1's slope at its
# vdd/2 crossing (the sine rises through its mid level at 3 Tref and n1 falls); the model folds
# this variance into 0 .. fref/2 as it folds the sampler's. The delay's supply sensitivity times
# a supply noise of VDDN (stated: 30 nV/rtHz, white) is added as a density.
VDDN=30e-9
tot_of() { awk -v k="$1" '$1 == k { print $2 }' refnoise/ref_noise_tot.txt; }
REF_V2=$(tot_of ref_n1_v2); REF_V2_LO=$(tot_of ref_n1_v2_100g)
[ -n "$REF_V2" ] && [ -n "$REF_V2_LO" ] || lib_die "no integrated noise of n1 in refnoise/ref_noise_tot.txt"
# converged: the last decade (100 GHz to 1 THz) adds at most 5 % of the integral
REF_TOP_PCT=$(lib_calc "100*($REF_V2 - $REF_V2_LO)/$REF_V2")
[ "$(lib_calc "($REF_TOP_PCT >= 0 && $REF_TOP_PCT <= 5) ? 1 : 0")" = 1 ] \
  || lib_die "the noise of refbuf's n1 has not rolled off by 1 THz: the last decade adds $REF_TOP_PCT % of its integral"
cross_at() { "$MEAS" edges "refnoise/$1" --p "$2" --vth "$3" --dir "${4:-rise}" --from "$(lib_calc "2.75*$TREF")" --count 1 | awk '$1 == "t1" { print $3 }'; }
TN55=$(cross_at ref_a.wave 'v(xrb.n1)' "$(lib_calc "0.55*$VDD")" fall); TN45=$(cross_at ref_a.wave 'v(xrb.n1)' "$(lib_calc "0.45*$VDD")" fall)
[ -n "$TN55" ] && [ -n "$TN45" ] || lib_die "n1 of refbuf does not fall through vdd/2 after 2.75 Tref (refnoise/ref_a.wave)"
SR_N1=$(lib_calc "0.1*$VDD/($TN45 - $TN55)")
DA=$(lib_calc "$(cross_at ref_a.wave 'v(ref)' "$VTH") - $(cross_at ref_a.wave 'v(in)' "$VTH")")
DB=$(lib_calc "$(cross_at ref_b.wave 'v(ref)' "$(lib_calc "($VDD + $DVDD)/2")") - $(cross_at ref_b.wave 'v(in)' "$VTH")")
REF_KV=$(lib_calc "($DB - $DA)/$DVDD")
REF_T2=$(lib_calc "$REF_V2/$SR_N1^2")
REF_SUP=$(lib_calc "($REF_KV*$VDDN)^2")

# oscillator: impulse sensitivity from the kicks, then .noise at the bias points of its cycle
"$MEAS" edges isf/isf.wave --p 'v(tp)' --n 'v(tn)' --vth 0 --dir any --from 1e-9 --count 100000 \
  | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > isf/x.txt
"$MEAS" edges isf/isf.wave --p 'v(tp)' --n 'v(tn)' --vth 0 --dir rise --from 1e-9 --count 100000 \
  | awk '$1 ~ /^t[0-9]+$/ { print $3 }' > isf/xr.txt
awk -v tk0="$TK0" -v tkp="$TKP" -v nk="$NKICK" -v q=5e-15 '
  BEGIN { nx = 0; nr = 0; nw = 0 }
  FILENAME == ARGV[1] { x[nx++] = $1; next }
  FILENAME == ARGV[2] { r[nr++] = $1; next }
  FNR > 1 { tw[nw] = $1; for (c = 2; c <= 5; c++) w[nw, c] = $c; nw++ }
  function at(t, c,   lo, hi, md) { lo = 0; hi = nw - 1; while (hi - lo > 1) { md = int((lo + hi)/2); if (tw[md] <= t) lo = md; else hi = md }
    return w[lo, c] + (w[hi, c] - w[lo, c])*(t - tw[lo])/(tw[hi] - tw[lo]) }
  END {
    for (j = 0; j < nk; j++) {
      tk = tk0 + j*tkp + 5e-12
      # half-cycle index against time, before [tk - 0.45 ns, tk - 10 ps] and after
      # [tk + 0.45 ns, next kick - 10 ps]: one slope, two intercepts
      for (k = 0; k < 2; k++) { n[k] = 0; st[k] = 0; sh[k] = 0 }
      for (i = 0; i < nx; i++) {
        k = -1
        if (x[i] > tk - 0.45e-9 && x[i] < tk - 10e-12) k = 0
        if (x[i] > tk + 0.45e-9 && x[i] < tk - 5e-12 + tkp - 10e-12) k = 1
        if (k < 0) continue
        tt[k, n[k]] = x[i]; hh[k, n[k]] = i; st[k] += x[i]; sh[k] += i; n[k]++
      }
      if (n[0] < 6 || n[1] < 6) { print "isf: too few crossings around kick " j > "/dev/stderr"; exit 1 }
      num = 0; den = 0
      for (k = 0; k < 2; k++) { mt[k] = st[k]/n[k]; mh[k] = sh[k]/n[k]
        for (i = 0; i < n[k]; i++) { num += (tt[k, i] - mt[k])*(hh[k, i] - mh[k]); den += (tt[k, i] - mt[k])^2 } }
      b = num/den
      dphi = ((mh[1] - b*mt[1]) - (mh[0] - b*mt[0]))*3.14159265358979
      T = 2/b
      rp = -1; for (i = 0; i < nr; i++) if (r[i] < tk) rp = r[i]
      if (rp < 0) { print "isf: no rising crossing before kick " j > "/dev/stderr"; exit 1 }
      th = (tk - rp)/T; th -= int(th)
      # the bias point at this phase, one period before the first kick
      r0 = -1; for (i = 0; i < nr; i++) if (r[i] < tk0 - 0.1e-9) r0 = r[i]
      tb = r0 + th*T
      printf "%.5f %.6e %.6f %.6f %.6f %.6f\n", th, dphi/q, at(tb, 2), at(tb, 3), at(tb, 4), at(tb, 5)
    }
  }' isf/x.txt isf/xr.txt isf/isf.wave | sort -g > isf/isf.txt || lib_die "no impulse sensitivity from the isf run"
# stage 3: the noise of the core at each bias point
{
  echo ".control"
  echo "  set noaskquit"
  echo "  set wr_singlescale"
  echo "  set wr_vecnames"
  echo "  set numdgt=12"
  j=0
  while read -r _ _ vtp vtn vb1 vb2; do
    echo "  alter vfp dc = $vtp"; echo "  alter vfn dc = $vtn"; echo "  alter vf1 dc = $vb1"; echo "  alter vf2 dc = $vb2"
    echo "  noise v(nd) vfp dec 10 1e3 3e10"; echo "  setplot previous"; echo "  wrdata pn_$j.txt onoise_spectrum"
    j=$((j + 1))
  done < isf/isf.txt
  echo "  quit"
  echo ".endc"
} > isf/control.txt
mapfile -t CTRL < isf/control.txt
lib_deck vconoise "$ROOT/benches/char/vconoise.sp" ".param $LB cl=$LCTL" "${CTRL[@]}"
lib_run_all vconoise
: > vconoise/pts.txt
for j in $(seq 0 $((NKICK - 1))); do
  f="vconoise/pn_$j.txt"
  # (each density into a variable first: a failed one stops the script here)
  s_ft=$(spec_at "$f" "$FT"); s_8=$(spec_at "$f" 1e8)
  s_4=$(spec_at "$f" 1e4); s_5=$(spec_at "$f" 1e5); s_6=$(spec_at "$f" 1e6); s_7=$(spec_at "$f" 1e7)
  echo "$(sed -n "$((j + 1))p" isf/isf.txt | awk '{ print $1, $2 }') $s_ft $s_8 $s_4 $s_5 $s_6 $s_7" >> vconoise/pts.txt
done
# L(df) = [ <g^2 S_rf> + <g sqrt(S_base(df) - S_base(100 MHz))>^2 ] / (2 (2 pi df)^2), <> the mean
# over the cycle (trapezoid over the sorted phases), g the phase step per charge of the kicks
awk 'BEGIN { n = 0 } { th[n] = $1; g[n] = $2; srf[n] = $3; s8[n] = $4; sb[n, 0] = $5; sb[n, 1] = $6; sb[n, 2] = $7; sb[n, 3] = $8; n++ }
  END {
    if (n < 8) exit 1
    for (i = 0; i < n; i++) { a = th[(i + n - 1)%n]; b = th[(i + 1)%n]; d = b - a; if (d <= 0) d += 1; wt[i] = d/2; ws += wt[i] }
    for (i = 0; i < n; i++) wt[i] /= ws
    split("1e4 1e5 1e6 1e7", df, " ")
    for (k = 0; k < 4; k++) {
      wh = 0; fl = 0
      for (i = 0; i < n; i++) { wh += wt[i]*g[i]^2*srf[i]; e = sb[i, k] - s8[i]; if (e < 0) e = 0; fl += wt[i]*g[i]*sqrt(e) }
      L = (wh + fl^2)/(2*(2*3.14159265358979*df[k + 1])^2)
      printf "pn_vco_dbc_hz %s %.2f\n", df[k + 1], 10*log(L)/log(10)
    }
  }' vconoise/pts.txt > vconoise/pn.txt || lib_die "no phase noise from the bias points"

# ---------------------------------------------------------------- params.txt
# every value is checked (sane, above)
sane lpf_r_ohm "$LPF_R" 1e3 1e5; sane lpf_c1_f "$LPF_C1" 1e-12 1e-10; sane lpf_c2_f "$LPF_C2" 1e-13 1e-11
sane ctl_extra_f "$CTL_EXTRA" 0 2e-12; sane ctl_leak_a "$CTL_LEAK" -1e-7 1e-7
sane hold_v "$HOLD_V" 0.2 1.0; sane hold_r_ohm "$HOLD_R" 1e3 1e6
sane fll_i_up_a "$FLL_UP" 5e-6 5e-4; sane fll_i_dn_a "$FLL_DN" 5e-6 5e-4
sane fll_dz_lag_s "$DZ_LAG" 0.3e-9 3e-9; sane fll_dz_lead_s "$DZ_LEAD" 0.3e-9 3e-9
lock_window_sane
# div_start_s: at most what the runs can measure, the bias run's turn-on before its end window
# (140 ns) plus the longest divider run (DSL); 1e-7 before, which the cold process corner's 103 ns
# outran (docs/notes/char-divider-start-cold.md)
sane div_start_s "$DIV_START" 0 "$(lib_calc "140e-9 + $DSL")"
sane sampler_v_per_rad "$SAMPLER_V_PER_RAD" 0.01 2
while read -r _ c t; do sane "tau $c" "$t" 20e-12 3e-9; done < tau/tau.txt
sane noise_pump_a2_hz "$PUMP_W" 1e-30 1e-18; sane noise_sampler_v2 "$SAMPLER_V2" 1e-9 1e-3
sane "noise_pump_a2_hz (flicker corner)" "$PUMP_FC" 1e3 1e8
sane noise_ref_s2 "$REF_T2" 1e-32 1e-22; sane noise_ref_supply_s2_hz "$REF_SUP" 0 1e-26
sane noise_bias_a2_hz "$BIAS_S" 1e-32 1e-20
sane sens_vco_ib_hz_per_a "$SENS_IB" -1e14 1e14
while read -r _ f l; do sane "pn_vco_dbc_hz $f" "$l" -200 -40; done < vconoise/pn.txt
grep -h '^kss' kss_table.txt kss_acq_table.txt | while read -r key c k io; do sane "$key $c" "$k" 1e-8 1e-3; sane "ioff ($key) $c" "$io" -1e-3 1e-3; done
for c in $(seq 0 15); do
  [ -f "band$c.txt" ] || lib_die "no tuning curve for band $c"
  awk '$1 == "tune" { n++; if ($4 < 5e9 || $4 > 15e9 || (n > 1 && $4 <= p)) exit 1; p = $4 } END { if (n < 8) exit 1 }' "band$c.txt" \
    || lib_die "the tuning curve of band $c is short, out of range or not rising (band$c.txt)"
done
{
  params_common ": written by benches/blockruns.sh (keys: model/PARAMS.md)" \
    "the others derived from bands 0 and 15 (1/f^2 linear in the code)" "$(seq 0 15)"
  echo "# divider start: bias turn-on $DIV_IB s (ib_d1..ib_d3 to 95 %) plus the chain's $DIV_CHAIN s (run apart, $DIV_RUN)"
  echo "div_start_s $DIV_START"
  echo "sampler_v_per_rad $SAMPLER_V_PER_RAD"
  echo "# noise: estimates (ngspice has no periodic noise analysis; devices are silent in a transient)"
  echo "# oscillator: .noise at $NKICK bias points of its cycle with the impulse sensitivity of $NKICK kicks (from $TK0 s, every $MKICK + 1/$NKICK periods of band $LBAND's holding frequency $FHOLD Hz)"
  cat vconoise/pn.txt
  echo "# pump on: white at 100 MHz, flicker corner"
  echo "noise_pump_a2_hz $PUMP_W $PUMP_FC"
  echo "noise_sampler_v2 $SAMPLER_V2"
  echo "# reference buffer: n1 noise $REF_V2 V2 (1 kHz to 1 THz, $(printf %.2f "$REF_TOP_PCT") % above 100 GHz) over its slope $SR_N1 V/s, delay $REF_KV s/V times $VDDN V/rtHz of supply (typed in, not measured)"
  echo "noise_ref_s2 $REF_T2"
  echo "noise_ref_supply_s2_hz $REF_SUP"
  echo "# bias into the vco at 1 MHz; vco frequency per ib from a 10 uA step at the lock point (band $LBAND, ctl $LCTL V, sampler holding): $FA, $FB, $FC Hz"
  echo "noise_bias_a2_hz $BIAS_S"
  echo "sens_vco_ib_hz_per_a $SENS_IB"
} > params.tmp
mv params.tmp params.txt

CPU=$(lib_cpu_total)
echo "char_core_min = $(lib_calc "$CPU/60")"
echo "char_runs = $(ls -d */ | wc -l)"
echo "lock_band = $LBAND"
echo "lock_ctl_v = $LCTL"
echo "tank_amp_v = $AMP"
}

main "$@"; exit 0
