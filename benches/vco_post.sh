#!/usr/bin/env bash
# vco_post: the frequency figures of the vco bench (benches/vco.sp), from its waveforms, with the
# tested measurements (build/meas/nossclk_meas: freq, pfreq, mean, peak). signoff runs it after the
# deck (post of the bench "vco"), from the project's root, with SIGNOFF_DIR, SIGNOFF_FREF, SIGNOFF_VDD
# set.
#
# Windows (whole reference periods Tref = 1/fref, as the deck sets its steps):
#   W1 = [t1, t1 + Tref], t1 = 1.25 Tref + 0.3 ns, ctl held at 0.2 V
#   W2 = [ts1 + 0.3 ns, ts1 + 0.3 ns + Tref], ctl held at 1.0 V (ts1 = t1 + Tref + 50 ps, the step)
# In each: f = nossclk_meas freq of v(tp) - v(tn), ctl = nossclk_meas mean of v(ctl).
# The deck runs a band whole (W1 and W2), W1 only, or not at all (runs.txt: band level 2, 1; a band
# run twice counts at its last, highest level); with all = 1 (vco_mode.txt) every band is whole, and
# the deck adds the sensitivity and start runs.
# The sensitivities and the drift use nossclk_meas pfreq (the phase at the window's two ends
# interpolated between the crossings either side): freq counts the whole cycles inside a window,
# which reads up to about 0.8 MHz off when the sampler's track/hold moves the frequency within each
# reference period (a crossing falls at an end), so a difference of two windows would carry it.
# W1 and W2 (the rows' band_low, band_high and overlap_pct) stay on freq: the band runs end 20 ps
# after their last window, before the crossing that pfreq needs after it, and on CI's runs of
# commit 575c2ff pfreq reads W1 within 0.33 MHz of freq, against 150 MHz or more between
# band_low or band_high and their limits (docs/notes/meas-pfreq-window.md).
# Writes tuning.txt ("band ctl_v f_ghz amp_v", amp from the deck's amp.txt; one line a window run)
# and prints:
#   band_low_ghz   least f in W1 over the bands run                row band_low (at most 9.8)
#   band_high_ghz  largest f in W2 over the bands run whole        row band_high (at least 10.2)
#   overlap_pct    least (top_k - bottom_k+1)/(centre_k+1 - centre_k)*100 over adjacent bands
#                  ordered by centre, among the pairs where either band touches 9.8 to 10.2 GHz;
#                  bottom/top = f in W1/W2 (row band_overlap, at least 30); with all = 1 also
#                  overlap_all_pct over every pair
#   kvco_band_min_mhz_v, kvco_band_max_mhz_v   (f(W2) - f(W1))/(ctl(W2) - ctl(W1)) over the bands
#                  run whole
#   target_band, target_ctl_v, kvco_target_mhz_v   the band whose straight line between its two
#                  points crosses 32*fref nearest ctl = 0.6 V, that crossing, and that band's slope
#   first_pass_err_mhz  the largest miss of the first-pass estimate (small-signal resonance),
#                  corrected as below by the other windows run, on a window run between others
#   start_vce_max_v, start_vce_band   the largest collector-emitter voltage of a core HBT (vce1,
#                  vce2) or a detector HBT (vced) over the whole of every run from its operating
#                  point (each band run from t = 0, the 60 fC kick, and the overshoot of the amplitude
#                  before the amplitude control takes the boost away; with all = 1 the start run too,
#                  band -1), nossclk_meas peak; against the npn13G2 model's 1.6 V (no row reads it)
#   with all = 1 only:
#   kib_mhz_ua, kvcc_mhz_v, kvdd_mhz_v   sensitivities at code 7, ctl 0.6 V (sens_0..3, window W1):
#                  ib + 2 uA, every vcc + 25 mV, every vdd + 25 mV, against the nominal run
#   f_mid_ghz, drift_mhz   start run (code 7, 0.6 V, 0.6 fC kick): f over [t1 + 5 Tref, t1 + 7 Tref]
#                  (from about 20 ns), and its change from [t1 + 3 Tref, t1 + 5 Tref]
# Check of the deck's choice (all = 0): every band not run whole, or whose W1 was not run, must be
# clear of what the rows read by the margin (vco_mode.txt), on estimates corrected by every window
# run (the offset of the measured frequency from the first pass, linear between the nearest windows
# run): such a band may not touch 9.8 to 10.2 GHz, lie within the margin under band_low_ghz (its
# W1) or over band_high_ghz (its W2), or sit next (by centre, within twice the margin) to a band that
# touches; and the corrected estimate may not miss a window run that lies between others (foretold
# from them) by more than the margin.
# Any failure prints which band and exits 2: the rows' figures are then not printed.
set -euo pipefail
ROOT=$(pwd)
MEAS="$ROOT/build/meas/nossclk_meas"
[ -x "$MEAS" ] || { echo "vco_post: $MEAS is not built (run make)" >&2; exit 2; }
for v in SIGNOFF_DIR SIGNOFF_FREF SIGNOFF_VDD; do
  [ -n "${!v:-}" ] || { echo "vco_post: $v is not set" >&2; exit 2; }
done
cd "$SIGNOFF_DIR"
calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }
fig() { # NAME: the value of 'NAME = number' on stdin, or fail
  awk -v n="$1" '$1 == n && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { print $3; f = 1 } END { if (!f) exit 1 }' \
    || { echo "vco_post: no figure $1" >&2; exit 2; }
}
freq() { "$MEAS" freq "$1" --p 'v(tp)' --n 'v(tn)' --from "$2" --to "$3" | fig f_ghz; }
pfreq() { # FILE A B: the mean frequency of v(tp) - v(tn) over exactly [A, B], the phase at A and B
  # interpolated between the rising crossings either side (nossclk_meas pfreq); for the
  # differences (sensitivities, drift), whose windows all sit at one phase of ref
  "$MEAS" pfreq "$1" --p 'v(tp)' --n 'v(tn)' --from "$2" --to "$3" | fig f_ghz
}
mean() { "$MEAS" mean "$1" --col 'v(ctl)' --from "$2" --to "$3" | fig mean; }

TR=$(calc "1/$SIGNOFF_FREF")
T1=$(calc "1.25*$TR + 0.3e-9")
T1B=$(calc "$T1 + $TR")
W2A=$(calc "$T1B + 0.35e-9")
W2B=$(calc "$W2A + $TR")
for f in amp.txt runs.txt ac.txt vco_mode.txt; do
  [ -s "$f" ] || { echo "vco_post: the deck wrote no $f" >&2; exit 2; }
done
read -r ALL EMAR < <(awk '$1 == "all" && ($2 == "0" || $2 == "1") { a = $2 } $1 == "margin_ghz" && $2 ~ /^[0-9.eE+-]+$/ { m = $2 }
  END { if (a == "" || m == "") exit 1; print a, m }' vco_mode.txt) \
  || { echo "vco_post: vco_mode.txt has no 'all 0|1' or 'margin_ghz' line" >&2; exit 2; }

# each band's level: the highest it was run at (0 for a band not run)
declare -a LEV
for b in $(seq 0 15); do LEV[$b]=0; done
while read -r b l; do
  [[ "$b" =~ ^([0-9]|1[0-5])$ && "$l" =~ ^[12]$ ]] || { echo "vco_post: bad line '$b $l' in runs.txt" >&2; exit 2; }
  [ "$l" -gt "${LEV[$b]}" ] && LEV[$b]=$l
done < <(tail -n +2 runs.txt)

echo "band ctl_v f_ghz amp_v" > tuning.txt
for b in $(seq 0 15); do
  [ "${LEV[$b]}" -gt 0 ] || continue
  w="band_$b.txt"
  [ -s "$w" ] || { echo "vco_post: $w is missing" >&2; exit 2; }
  # the last amplitude line of the band (a band run W1 only and then whole has two)
  read -r a1 a2 < <(awk -v b="$b" '$1 == b { x = $2; y = $3; f = 1 } END { if (!f) exit 1; print x, y }' amp.txt) \
    || { echo "vco_post: no amplitude of band $b in amp.txt" >&2; exit 2; }
  f1=$(freq "$w" "$T1" "$T1B"); c1=$(mean "$w" "$T1" "$T1B")
  echo "$b $c1 $f1 $a1" >> tuning.txt
  if [ "${LEV[$b]}" = 2 ]; then
    f2=$(freq "$w" "$W2A" "$W2B"); c2=$(mean "$w" "$W2A" "$W2B")
    echo "$b $c2 $f2 $a2" >> tuning.txt
  fi
done

# figures from the tuning curves (W1 first, then W2), and the check of the deck's choice
awk -v ft="$(calc "32*$SIGNOFF_FREF/1e9")" -v all="$ALL" -v E="$EMAR" '
FILENAME == "ac.txt" { if (FNR > 1) { fa0[$1] = $2; fa1[$1] = $3; nac++ } next }
FNR == 1 { next }
{ b = $1; n[b]++; c[b, n[b]] = $2; f[b, n[b]] = $3 }
function abs(x) { return x < 0 ? -x : x }
function fail(s) { print "vco_post: " s > "/dev/stderr"; bad = 1 }
# offset of the measured frequency from the first pass at first-pass frequency x, from the windows
# run of kind k (0: W1, 1: W2) other than band skip: linear between the nearest ones on either side;
# with windows on one side only ("none" if inner): for W1 through the two nearest there (or the one),
# for W2 the nearest W2 offset moved as the W1 offsets move between its frequency and x
function off(k, x, skip, inner,   i, lo, hi, a, b2, g0, g1) {
  lo = -1; hi = -1
  for (i = 0; i < 16; i++) if (i != skip && has[k, i]) {
    if (px[k, i] <= x && (lo < 0 || px[k, i] > px[k, lo])) lo = i
    if (px[k, i] > x && (hi < 0 || px[k, i] < px[k, hi])) hi = i
  }
  if (lo >= 0 && hi >= 0)
    return (px[k, hi] == px[k, lo]) ? (pg[k, lo] + pg[k, hi]) / 2 : pg[k, lo] + (pg[k, hi] - pg[k, lo]) * (x - px[k, lo]) / (px[k, hi] - px[k, lo])
  if (inner || (lo < 0 && hi < 0)) return "none"
  a = (lo < 0) ? hi : lo
  if (k == 1) {
    g0 = off(0, x, -1, 0); g1 = off(0, px[1, a], -1, 0)
    if (g0 == "none" || g1 == "none") return pg[1, a]
    return pg[1, a] + g0 - g1
  }
  b2 = -1
  for (i = 0; i < 16; i++) if (i != skip && i != a && has[k, i] && (px[k, i] - px[k, a]) * (px[k, a] - x) > 0)
    if (b2 < 0 || abs(px[k, i] - px[k, a]) < abs(px[k, b2] - px[k, a])) b2 = i
  if (b2 < 0) return pg[k, a]
  return pg[k, a] + (pg[k, b2] - pg[k, a]) * (x - px[k, a]) / (px[k, b2] - px[k, a])
}
END {
  if (nac != 16 && all == 0) { print "vco_post: ac.txt has " nac " bands" > "/dev/stderr"; exit 2 }
  lo = 1e9; hi = -1e9; kmin = 1e9; kmax = -1e9; best = 1e9; tb = -1; nw = 0
  for (b = 0; b < 16; b++) {
    lev[b] = n[b] + 0
    if (lev[b] > 2) { print "vco_post: band " b " has " lev[b] " points" > "/dev/stderr"; exit 2 }
    if (all == 1 && lev[b] != 2) { print "vco_post: all = 1, but band " b " has " lev[b] " points" > "/dev/stderr"; exit 2 }
    if (lev[b] >= 1) { bot[b] = f[b, 1]; if (bot[b] < lo) lo = bot[b] }
    if (lev[b] == 2) {
      top[b] = f[b, 2]
      if (top[b] <= bot[b]) { print "vco_post: band " b " does not rise with ctl" > "/dev/stderr"; exit 2 }
      cen[b] = (bot[b] + top[b]) / 2
      if (top[b] > hi) hi = top[b]
      k[b] = (f[b, 2] - f[b, 1]) / (c[b, 2] - c[b, 1]) * 1000
      if (k[b] < kmin) kmin = k[b]
      if (k[b] > kmax) kmax = k[b]
      if (ft >= bot[b] && ft <= top[b]) {
        cx = c[b, 1] + (ft - f[b, 1]) / (f[b, 2] - f[b, 1]) * (c[b, 2] - c[b, 1])
        if ((cx - 0.6)^2 < best) { best = (cx - 0.6)^2; tb = b; tc = cx }
      }
      ord[nw++] = b
    }
  }
  if (nw < 2) { print "vco_post: fewer than two bands run whole" > "/dev/stderr"; exit 2 }
  for (i = 0; i < nw - 1; i++) for (j = i + 1; j < nw; j++)
    if (cen[ord[j]] < cen[ord[i]]) { t = ord[i]; ord[i] = ord[j]; ord[j] = t }
  ov = 1e9; ova = 1e9
  for (i = 0; i < nw - 1; i++) {
    l = ord[i]; h = ord[i + 1]
    o = (top[l] - bot[h]) / (cen[h] - cen[l]) * 100
    if (o < ova) ova = o
    touch = (top[l] >= 9.8 && bot[l] <= 10.2) || (top[h] >= 9.8 && bot[h] <= 10.2)
    if (touch && o < ov) ov = o
  }
  if (all == 0) {
    # the windows run, as offsets from the first pass
    for (b = 0; b < 16; b++) {
      if (fa0[b] <= 0 || fa1[b] <= 0) { if (lev[b] < 2) fail("band " b " has no first-pass estimate and was not run whole"); continue }
      if (lev[b] >= 1) { has[0, b] = 1; px[0, b] = fa0[b]; pg[0, b] = bot[b] - fa0[b] }
      if (lev[b] == 2) { has[1, b] = 1; px[1, b] = fa1[b]; pg[1, b] = top[b] - fa1[b] }
    }
    # the deck'"'"'s first runs: the highest first-pass band whole, the lowest one'"'"'s W1
    il = -1; ih = -1
    for (b = 0; b < 16; b++) if (fa0[b] > 0 && fa1[b] > 0) {
      if (il < 0 || fa0[b] < fa0[il]) il = b
      if (ih < 0 || fa1[b] > fa1[ih]) ih = b
    }
    if (il < 0 || lev[il] < 1 || lev[ih] < 2) fail("the deck did not run the first pass'"'"'s end bands " il " (W1) and " ih " (whole)")
    # how well the corrected first pass foretells a window: each window run that has windows of its
    # kind on both sides, from the others
    fpe = 0
    for (b = 0; b < 16; b++) if (fa0[b] > 0 && fa1[b] > 0) {
      if (lev[b] >= 1) { g = off(0, fa0[b], b, 1); if (g != "none") { d = abs(fa0[b] + g - bot[b]); if (d > fpe) { fpe = d; wb = b " W1" } } }
      if (lev[b] == 2) { g = off(1, fa1[b], b, 1); if (g != "none") { d = abs(fa1[b] + g - top[b]); if (d > fpe) { fpe = d; wb = b " W2" } } }
    }
    if (fpe > E) fail(sprintf("the corrected first pass missed band %s, from the other windows run, by %.1f MHz, more than the margin of %.1f MHz", wb, fpe * 1000, E * 1000))
    # every band: measured where run, else the first pass corrected by the windows run
    for (b = 0; b < 16; b++) {
      if (lev[b] >= 1) q0[b] = bot[b]; else { g = off(0, fa0[b], -1, 0); if (g == "none") { fail("no W1 run to correct band " b); g = 0 } q0[b] = fa0[b] + g }
      if (lev[b] == 2) q1[b] = top[b]; else { g = off(1, fa1[b], -1, 0); if (g == "none") g = off(0, fa1[b], -1, 0); q1[b] = fa1[b] + g }
      qc[b] = (q0[b] + q1[b]) / 2
    }
    for (b = 0; b < 16; b++) {
      if (lev[b] < 2 && q1[b] > 9.8 - E && q0[b] < 10.2 + E) fail(sprintf("band %d (not run whole, about %.4f to %.4f GHz) may touch 9.8 to 10.2 GHz", b, q0[b], q1[b]))
      if (lev[b] < 1 && q0[b] - E < lo) fail(sprintf("band %d (W1 not run, about %.4f GHz) may lie under band_low %.5f GHz", b, q0[b], lo))
      if (lev[b] < 2 && q1[b] + E > hi) fail(sprintf("band %d (W2 not run, about %.4f GHz) may lie over band_high %.5f GHz", b, q1[b], hi))
    }
    for (t = 0; t < 16; t++) {
      if (!(lev[t] == 2 && top[t] >= 9.8 && bot[t] <= 10.2)) continue
      dl = 1e9; dh = 1e9
      for (u = 0; u < 16; u++) if (u != t) { du = qc[u] - qc[t]; if (du < 0 && -du < dl) dl = -du; if (du >= 0 && du < dh) dh = du }
      for (u = 0; u < 16; u++) if (u != t && lev[u] < 2) {
        du = qc[u] - qc[t]
        if ((du < 0 && -du < dl + 2 * E) || (du >= 0 && du < dh + 2 * E))
          fail(sprintf("band %d (not run whole, centre about %.4f GHz) may be next to band %d, which touches 9.8 to 10.2 GHz", u, qc[u], t))
      }
    }
    if (bad) exit 2
  }
  # the range figures stand on the bands run; overlap_pct and the target band exist only
  # where a band touches 9.8 to 10.2 GHz (and reaches 32 fref): where none does they are left out,
  # said so here, and the row band_overlap fails for want of its figure
  printf "band_low_ghz = %.5f\nband_high_ghz = %.5f\n", lo, hi
  if (all == 1) printf "overlap_all_pct = %.2f\n", ova
  printf "kvco_band_min_mhz_v = %.1f\nkvco_band_max_mhz_v = %.1f\n", kmin, kmax
  if (ov == 1e9) print "vco_post: no band touches 9.8 to 10.2 GHz: overlap_pct is not printed" > "/dev/stderr"
  else printf "overlap_pct = %.2f\n", ov
  if (tb < 0) print "vco_post: no band reaches 32 fref = " ft " GHz: target_band, target_ctl_v and kvco_target_mhz_v are not printed" > "/dev/stderr"
  else printf "target_band = %d\ntarget_ctl_v = %.4f\nkvco_target_mhz_v = %.1f\n", tb, tc, k[tb]
  if (all == 0) printf "first_pass_err_mhz = %.2f\n", fpe * 1000
}' ac.txt tuning.txt

# the start-up's largest Vce: every run from its operating point, from t = 0
peakvce() { "$MEAS" peak "$1" --col vce1 --col vce2 --col vced | fig peak; }
SV=""; SB=""
for b in $(seq 0 15); do
  [ "${LEV[$b]}" -gt 0 ] || continue
  v=$(peakvce "band_$b.txt")
  if [ -z "$SV" ] || [ "$(calc "($v > $SV) ? 1 : 0")" = 1 ]; then SV=$v; SB=$b; fi
done
if [ "$ALL" = 1 ]; then
  [ -s start.txt ] || { echo "vco_post: start.txt is missing" >&2; exit 2; }
  v=$(peakvce start.txt)
  if [ "$(calc "($v > $SV) ? 1 : 0")" = 1 ]; then SV=$v; SB=-1; fi
fi
echo "start_vce_max_v = $SV"
echo "start_vce_band = $SB"

[ "$ALL" = 1 ] || exit 0
# sensitivities at code 7, ctl 0.6 V, window W1 of each run
declare -a fs
for s in 0 1 2 3; do
  w="sens_$s.txt"
  [ -s "$w" ] || { echo "vco_post: $w is missing" >&2; exit 2; }
  fs[$s]=$(pfreq "$w" "$T1" "$T1B")
done
echo "kib_mhz_ua = $(calc "(${fs[1]} - ${fs[0]})*1000/2")"
echo "kvcc_mhz_v = $(calc "(${fs[2]} - ${fs[0]})*1000/0.025")"
echo "kvdd_mhz_v = $(calc "(${fs[3]} - ${fs[0]})*1000/0.025")"

# start run: the frequency after about 20 ns and its drift
w=start.txt
[ -s "$w" ] || { echo "vco_post: $w is missing" >&2; exit 2; }
t5=$(calc "$T1 + 3*$TR"); t7=$(calc "$T1 + 5*$TR"); t9=$(calc "$T1 + 7*$TR")
fa=$(pfreq "$w" "$t5" "$t7"); fb=$(pfreq "$w" "$t7" "$t9")
echo "f_mid_ghz = $fb"
echo "drift_mhz = $(calc "($fb - $fa)*1000")"
