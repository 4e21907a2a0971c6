#!/usr/bin/env bash
# vco_post: the frequency figures of the vco bench (benches/vco.sp), from its waveforms, with the
# tested measurements (build/meas/nossclk_meas: freq, mean). signoff runs it after the deck
# (post of the bench "vco"), from the project's root, with SIGNOFF_DIR, SIGNOFF_FREF, SIGNOFF_VDD set.
#
# Windows (whole reference periods Tref = 1/fref, as the deck sets its steps):
#   W1 = [t1, t1 + Tref], t1 = 1.25 Tref + 0.3 ns, ctl held at 0.2 V
#   W2 = [ts1 + 0.3 ns, ts1 + 0.3 ns + Tref], ctl held at 1.0 V (ts1 = t1 + Tref + 50 ps, the step)
# In each: f = nossclk_meas freq of v(tp) - v(tn), ctl = nossclk_meas mean of v(ctl).
# The sensitivities and the drift use pfreq (the phase at the window's ends interpolated between
# crossings): freq counts whole cycles inside a window, which reads up to about 1 MHz off when the
# sampler's track/hold load modulates the frequency; pfreq's windows all start at one phase of ref,
# so that error cancels in the differences.
# Writes tuning.txt ("band ctl_v f_ghz amp_v", amp from the deck's amp.txt) and prints:
#   band_low_ghz   least f over the bands in W1 (ctl 0.2 V)        row band_low (at most 9.8)
#   band_high_ghz  largest f over the bands in W2 (ctl 1.0 V)      row band_high (at least 10.2)
#   overlap_pct    least (top_k - bottom_k+1)/(centre_k+1 - centre_k)*100 over adjacent bands
#                  ordered by centre, among the pairs where either band touches 9.8 to 10.2 GHz;
#                  bottom/top = f in W1/W2 (row band_overlap, at least 30); overlap_all_pct: all pairs
#   kvco_band_min_mhz_v, kvco_band_max_mhz_v   (f(W2) - f(W1))/(ctl(W2) - ctl(W1)) over the bands
#   target_band, target_ctl_v, kvco_target_mhz_v   the band whose straight line between its two
#                  points crosses 32*fref nearest ctl = 0.6 V, that crossing, and that band's slope
#   kib_mhz_ua, kvcc_mhz_v, kvdd_mhz_v   sensitivities at code 7, ctl 0.6 V (sens_0..3, window W1):
#                  ib + 2 uA, every vcc + 25 mV, every vdd + 25 mV, against the nominal run
#   f_mid_ghz, drift_mhz   start run (code 7, 0.6 V, 0.6 fC kick): f over [t1 + 5 Tref, t1 + 7 Tref]
#                  (from about 20 ns), and its change from [t1 + 3 Tref, t1 + 5 Tref]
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
pfreq() { # FILE A B: cycles of v(tp) - v(tn) over exactly [A, B], from its rising crossings
  # (nossclk_meas edges), the phase at A and B interpolated linearly between crossings; used for
  # the differences (sensitivities, drift), whose windows all sit at one phase of ref
  "$MEAS" edges "$1" --p 'v(tp)' --n 'v(tn)' --vth 0 --dir rise --from "$(calc "$2 - 0.3e-9")" --count 100000 |
    awk -v A="$2" -v B="$3" '$1 ~ /^t[0-9]+$/ { n++; c[n] = $3 }
      END { for (i = 1; i < n; i++) {
              if (c[i] <= A && c[i + 1] > A) pa = i + (A - c[i]) / (c[i + 1] - c[i])
              if (c[i] <= B && c[i + 1] > B) pb = i + (B - c[i]) / (c[i + 1] - c[i]) }
            if (pa == "" || pb == "") { print "vco_post: window " A " to " B " not inside the crossings" > "/dev/stderr"; exit 2 }
            printf "%.9f\n", (pb - pa) / (B - A) / 1e9 }'
}
mean() { "$MEAS" mean "$1" --col 'v(ctl)' --from "$2" --to "$3" | fig mean; }

TR=$(calc "1/$SIGNOFF_FREF")
T1=$(calc "1.25*$TR + 0.3e-9")
T1B=$(calc "$T1 + $TR")
W2A=$(calc "$T1B + 0.35e-9")
W2B=$(calc "$W2A + $TR")
[ -s amp.txt ] || { echo "vco_post: the deck wrote no amp.txt" >&2; exit 2; }

echo "band ctl_v f_ghz amp_v" > tuning.txt
for b in $(seq 0 15); do
  w="band_$b.txt"
  [ -s "$w" ] || { echo "vco_post: $w is missing" >&2; exit 2; }
  f1=$(freq "$w" "$T1" "$T1B"); c1=$(mean "$w" "$T1" "$T1B")
  f2=$(freq "$w" "$W2A" "$W2B"); c2=$(mean "$w" "$W2A" "$W2B")
  read -r a1 a2 < <(awk -v b="$b" '$1 == b { print $2, $3; f = 1 } END { if (!f) exit 1 }' amp.txt) \
    || { echo "vco_post: no amplitude of band $b in amp.txt" >&2; exit 2; }
  echo "$b $c1 $f1 $a1" >> tuning.txt
  echo "$b $c2 $f2 $a2" >> tuning.txt
done

# figures from the tuning curves (two points a band: W1 first, then W2)
awk -v ft="$(calc "32*$SIGNOFF_FREF/1e9")" '
NR == 1 { next }
{ b = $1; if (!(b in n)) n[b] = 0; n[b]++; c[b, n[b]] = $2; f[b, n[b]] = $3; nb = (b + 1 > nb) ? b + 1 : nb }
END {
  if (nb != 16) { print "vco_post: " nb " bands in tuning.txt" > "/dev/stderr"; exit 2 }
  lo = 1e9; hi = -1e9; kmin = 1e9; kmax = -1e9; best = 1e9; tb = -1
  for (b = 0; b < nb; b++) {
    if (n[b] != 2) { print "vco_post: band " b " has " n[b] " points" > "/dev/stderr"; exit 2 }
    bot[b] = f[b, 1]; top[b] = f[b, 2]
    if (top[b] <= bot[b]) { print "vco_post: band " b " does not rise with ctl" > "/dev/stderr"; exit 2 }
    cen[b] = (bot[b] + top[b]) / 2
    if (f[b, 1] < lo) lo = f[b, 1]
    if (f[b, 2] > hi) hi = f[b, 2]
    k[b] = (f[b, 2] - f[b, 1]) / (c[b, 2] - c[b, 1]) * 1000
    if (k[b] < kmin) kmin = k[b]
    if (k[b] > kmax) kmax = k[b]
    if (ft >= bot[b] && ft <= top[b]) {
      cx = c[b, 1] + (ft - f[b, 1]) / (f[b, 2] - f[b, 1]) * (c[b, 2] - c[b, 1])
      if ((cx - 0.6)^2 < best) { best = (cx - 0.6)^2; tb = b; tc = cx }
    }
    ord[b] = b
  }
  for (i = 0; i < nb - 1; i++) for (j = i + 1; j < nb; j++)
    if (cen[ord[j]] < cen[ord[i]]) { t = ord[i]; ord[i] = ord[j]; ord[j] = t }
  ov = 1e9; ova = 1e9
  for (i = 0; i < nb - 1; i++) {
    l = ord[i]; h = ord[i + 1]
    o = (top[l] - bot[h]) / (cen[h] - cen[l]) * 100
    if (o < ova) ova = o
    touch = (top[l] >= 9.8 && bot[l] <= 10.2) || (top[h] >= 9.8 && bot[h] <= 10.2)
    if (touch && o < ov) ov = o
  }
  # the range figures stand on the two points of every band; overlap_pct and the target band exist only
  # where a band touches 9.8 to 10.2 GHz (and reaches 32 fref): where none does they are left out,
  # said so here, and the row band_overlap fails for want of its figure
  printf "band_low_ghz = %.5f\nband_high_ghz = %.5f\noverlap_all_pct = %.2f\n", lo, hi, ova
  printf "kvco_band_min_mhz_v = %.1f\nkvco_band_max_mhz_v = %.1f\n", kmin, kmax
  if (ov == 1e9) print "vco_post: no band touches 9.8 to 10.2 GHz: overlap_pct is not printed" > "/dev/stderr"
  else printf "overlap_pct = %.2f\n", ov
  if (tb < 0) print "vco_post: no band reaches 32 fref = " ft " GHz: target_band, target_ctl_v and kvco_target_mhz_v are not printed" > "/dev/stderr"
  else printf "target_band = %d\ntarget_ctl_v = %.4f\nkvco_target_mhz_v = %.1f\n", tb, tc, k[tb]
}' tuning.txt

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
