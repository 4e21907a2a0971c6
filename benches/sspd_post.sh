#!/usr/bin/env bash
# sspd_post: the figures of the sspd bench (benches/sspd.sp), from the tables the deck writes in
# $SIGNOFF_DIR. Run by signoff after each run of the deck (post), from the project's root.
#   sspd_cycles.txt  the slide (out at 0.6 V): pe_ps q_c vh_v vcm_v tau_s, one row a cycle
#   sspd_out.txt     (tail 1 only) the cycles after it at a fixed phase, out at 0.2 V and 1.0 V:
#                    out_v pe_ps q_c tau_s
#   sspd_mode.txt    tail 0 or 1: whether the deck ran those cycles (its parameter tail)
#   sspd_power.txt   power_w (the cell's mean power over the slide)
# Figures:
#   phase_err_ps          the static phase error: the zero of the pump's charge per reference
#                         cycle against the phase error (nossclk_meas zero on pe_ps, q_c)
#   kss_ua_per_rad        mean pump current per radian of oscillator phase at the zero: the
#                         least-squares slope of q against pe over the 5 cycles nearest the zero,
#                         times Tvco/(2 pi)/Tref = 1/(64 pi) (N = 32)
#   gm_us                 the slope of q against the held sp - sn there, over the pulse width
#   held_slope_mv_per_ps  held sp - sn per ps of phase error there
#   sp_cm_v               held common mode at the cycle nearest the zero
#   pulse_ps              mean pulse width (pul at vdd/2) over pass 2
#   i_err_lo_ua, i_err_hi_ua  the pump's output error current during the pulse with out at 0.2 V
#                         and at 1.0 V: (charge per cycle - the charge at 0.6 V at the same phase
#                         error, from the least-squares line of the 5 slide cycles nearest it) over
#                         the pulse width. It is the current the pump puts into ctl at the lock
#                         point when ctl sits at that end of its range. Printed with tail 1 only (signoff
#                         sim ... sspd --at tail=1); CI's runs (tail 0) print neither
#   window_lo_ps, window_hi_ps  the phase errors at the two ends of the slide
#   sspd_power_mw         both supplies of the cell and its two bias inputs
#   slide_runs, slide_shift_ps  the slides run (1, or 2 when the first held no zero) and how far
#                         the second was moved (ps; 0 with one)
# The slopes and means are awk arithmetic on the deck's tables (no fit in nossclk_meas);
# phase_err_ps, the row's figure, is nossclk_meas's. Any missing table, short table or
# unparsed figure exits non-zero and prints no figure.
set -euo pipefail

ROOT=$(pwd)
MEAS="$ROOT/build/meas/nossclk_meas"
D="${SIGNOFF_DIR:?sspd_post: SIGNOFF_DIR is not set}"
[ -x "$MEAS" ] || { echo "sspd_post: $MEAS is not built (run make)" >&2; exit 2; }
[ -s "$D/sspd_mode.txt" ] || { echo "sspd_post: $D/sspd_mode.txt is missing or empty (the deck failed)" >&2; exit 2; }
tail=$(awk '$1 == "tail" && ($2 == "0" || $2 == "1") { print $2; k = 1 } END { if (!k) exit 1 }' "$D/sspd_mode.txt") \
  || { echo "sspd_post: no tail 0 or 1 in sspd_mode.txt" >&2; exit 2; }
tables="sspd_cycles.txt sspd_power.txt"
[ "$tail" = 1 ] && tables="$tables sspd_out.txt"
for f in $tables; do
  [ -s "$D/$f" ] || { echo "sspd_post: $D/$f is missing or empty (the deck failed)" >&2; exit 2; }
done
num='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'

# the slide: at least 9 of its 10 cycles, every field a number
n=$(awk 'NR > 1 && NF == 5' "$D/sspd_cycles.txt" | wc -l)
[ "$n" -ge 9 ] || { echo "sspd_post: only $n measured cycles in sspd_cycles.txt" >&2; exit 2; }
for f in $tables; do
  [ "$f" = sspd_power.txt ] && continue
  awk -v re="$num" -v f="$f" 'NR > 1 { for (i = 1; i <= NF; i++) if ($i !~ re) { print "sspd_post: bad field " $i " in " f " line " NR > "/dev/stderr"; exit 1 } }' "$D/$f"
done

awk 'NR == 1 { print "pe_ps q_c"; next } { print $1, $2 }' "$D/sspd_cycles.txt" > "$D/sspd_charge.txt"
z=$("$MEAS" zero "$D/sspd_charge.txt" | awk '$1 == "zero_x" && $2 == "=" { print $3 }')
[[ "$z" =~ $num ]] || { echo "sspd_post: nossclk_meas zero gave no zero_x" >&2; exit 2; }

# slopes over the 5 cycles nearest the zero
read -r kss gm slope cm tau lo hi < <(awk -v z="$z" '
  NR > 1 { n++; pe[n] = $1; q[n] = $2; vh[n] = $3; cm[n] = $4; tau[n] = $5; st += $5 }
  END {
    for (i = 1; i <= n; i++) used[i] = 0
    for (m = 1; m <= 5; m++) {
      b = 0
      for (i = 1; i <= n; i++) if (!used[i] && (b == 0 || abs(pe[i] - z) < abs(pe[b] - z))) b = i
      used[b] = 1; sel[m] = b
    }
    for (m = 1; m <= 5; m++) { i = sel[m]; sx += pe[i]; sy += q[i]; sv += vh[i] }
    mx = sx / 5; my = sy / 5; mv = sv / 5
    for (m = 1; m <= 5; m++) { i = sel[m]; xx += (pe[i] - mx)^2; xy += (pe[i] - mx) * (q[i] - my)
      vv += (vh[i] - mv)^2; vy += (vh[i] - mv) * (q[i] - my); xv += (pe[i] - mx) * (vh[i] - mv) }
    if (xx <= 0 || vv <= 0) exit 1
    dqdpe = xy / xx * 1e12           # C per s of phase error
    dqdv = vy / vv                   # C per V held
    taum = st / n
    kss = dqdpe / (64 * 3.14159265358979) * 1e6
    gm = (dqdv < 0 ? -dqdv : dqdv) / taum * 1e6
    slope = xv / xx * 1e3            # mV per ps
    printf "%.6g %.6g %.6g %.6g %.6g %.6g %.6g\n", kss, gm, slope, cm[sel[1]], taum * 1e12, pe[1], pe[n]
  }
  function abs(x) { return x < 0 ? -x : x }' "$D/sspd_cycles.txt") \
  || { echo "sspd_post: no slope near the zero in sspd_cycles.txt" >&2; exit 2; }

# the cycles at the ends of the output range, against the 0.6 V line at the same phase
ierr() { # OUT_V: mean of (q - q06(pe))/tau over that out's rows, in uA
  awk -v v="$1" '
    FNR == 1 { f++; next }
    f == 1 { n++; pe[n] = $1; q[n] = $2; next }
    f == 2 && NF == 4 && $1 + 0 == v + 0 && $4 > 0 {
      for (i = 1; i <= n; i++) used[i] = 0
      sx = 0; sy = 0
      for (m = 1; m <= 5; m++) { b = 0
        for (i = 1; i <= n; i++) if (!used[i] && (b == 0 || abs(pe[i] - $2) < abs(pe[b] - $2))) b = i
        used[b] = 1; sel[m] = b; sx += pe[b]; sy += q[b] }
      mx = sx / 5; my = sy / 5; xx = 0; xy = 0
      for (m = 1; m <= 5; m++) { i = sel[m]; xx += (pe[i] - mx)^2; xy += (pe[i] - mx) * (q[i] - my) }
      if (xx <= 0) exit 1
      q06 = my + xy / xx * ($2 - mx)
      s += ($3 - q06) / $4; k++ }
    END { if (k < 1) exit 1; printf "%.6g\n", s / k * 1e6 }
    function abs(x) { return x < 0 ? -x : x }' "$D/sspd_cycles.txt" "$D/sspd_out.txt"
}
elo=0; ehi=0
if [ "$tail" = 1 ]; then
  elo=$(ierr 0.2) || { echo "sspd_post: no cycle at out = 0.2 V in sspd_out.txt" >&2; exit 2; }
  ehi=$(ierr 1.0) || { echo "sspd_post: no cycle at out = 1.0 V in sspd_out.txt" >&2; exit 2; }
fi
read -r slides shift < <(awk '$1 == "slides" { n = $2 } $1 == "shift_ps" { s = $2 } END { if (n == "" || s == "") exit 1; print n, s }' "$D/sspd_mode.txt") \
  || { echo "sspd_post: no slides or shift_ps in sspd_mode.txt" >&2; exit 2; }
[[ "$slides" =~ ^[12]$ ]] || { echo "sspd_post: slides '$slides' in sspd_mode.txt is not 1 or 2" >&2; exit 2; }
pmw=$(awk '$1 == "power_w" { printf "%.6g\n", $2 * 1e3; f = 1 } END { if (!f) exit 1 }' "$D/sspd_power.txt") \
  || { echo "sspd_post: no power_w in sspd_power.txt" >&2; exit 2; }

for v in "$z" "$kss" "$gm" "$slope" "$cm" "$tau" "$elo" "$ehi" "$lo" "$hi" "$pmw" "$shift"; do
  [[ "$v" =~ $num ]] || { echo "sspd_post: a figure is not a number ($v)" >&2; exit 2; }
done
echo "phase_err_ps = $z"
echo "kss_ua_per_rad = $kss"
echo "gm_us = $gm"
echo "held_slope_mv_per_ps = $slope"
echo "sp_cm_v = $cm"
echo "pulse_ps = $tau"
if [ "$tail" = 1 ]; then
  echo "i_err_lo_ua = $elo"
  echo "i_err_hi_ua = $ehi"
fi
echo "window_lo_ps = $hi"
echo "window_hi_ps = $lo"
echo "sspd_power_mw = $pmw"
echo "slide_runs = $slides"
echo "slide_shift_ps = $shift"
