#!/usr/bin/env bash
# Writes params_est_slow.txt and params_est_fast.txt: HAND-MADE ESTIMATES for the loop model (not
# measurements), made from the typ block characterisation (params_typ.txt) by scaling it to the
# slow and fast corners with figures the block benches gave (schematic), until blockruns.sh has
# run at those corners:
#   tau       x 1.407 (slow), x 0.725 (fast): the pulser bench's tau at code 8 (415 / 214 against 295 ps)
#   kss, ioff x 0.578 (slow), x 1.056 (fast): the sspd bench's mean detector gain at code 8
#             (1.08 / 0.98 against 1.3 uA/rad) over the tau ratio, times the Tref ratio
#   tune      every point moved to the corner's reference: f x (32 fref_corner)/(32 fref_typ), and
#             its slope about ctl 0.6 V scaled by 0.845 (slow) and 0.833 (fast): the vco bench
#             (schematic, 08:16 UTC, osc-vco3 runs) gives band-mean Kvco 202 (slow, band 0) and
#             199 MHz/V (fast, band 14) in the bands that lock, against 239 MHz/V at typ's lock point
#   lpf R, C  x 1.1 (slow), x 0.9 (fast): rppd and cap_cmim at wcs and bcs
#   corner, fref_hz, vdd, vcc, temp_c: the corner's
#   kss_code  as params_typ.txt's (8); the two files were made before the key came in, and the line
#             was added to each where this script puts it (before the kss lines)
#   kss_acq_code, kss_acq  as params_typ.txt's, kss_acq scaled as kss; the two files were made
#             before the keys came in: the lines were added to each after its kss lines, repeating
#             them (no figure at code 14 behind the estimates)
#   lock_window_lo_s, lock_window_hi_s, lock_held_zero_s  as params_typ.txt's; the two files were
#             made before the keys came in (from a typ run whose lock_window_s was 9.788 ps): the
#             lines were added to each in place of lock_window_s, symmetric about a held zero at 0
# Run: bash tests/cases/model/estimate.sh (from anywhere).
set -euo pipefail
cd "$(dirname "$0")"
[ -s params_typ.txt ] || { echo "estimate: params_typ.txt is missing" >&2; exit 2; }
est() { # corner fref vdd vcc temp tau kss kv rc
  awk -v c="$1" -v fr="$2" -v vdd="$3" -v vcc="$4" -v tc="$5" -v ts="$6" -v ks="$7" -v kv="$8" -v rc="$9" '
    BEGIN { print "# HAND-MADE ESTIMATE for corner " c " (tests/cases/model/estimate.sh, from params_typ.txt), not a measurement" }
    /^#/ { next }
    $1 == "fref_hz" { f0 = $2; print "fref_hz", fr; next }
    $1 == "corner" { print "corner", c; next }
    $1 == "vdd" { print "vdd", vdd; next }
    $1 == "vcc" { print "vcc", vcc; next }
    $1 == "temp_c" { print "temp_c", tc; next }
    $1 == "tune" { b = $2; v[b, $3] = $4; bands[b] = 1; vs[$3] = 1; next }
    $1 == "tau" { print "tau", $2, $3 * ts; next }
    $1 == "kss" || $1 == "kss_acq" { print $1, $2, $3 * ks, $4 * ks; next }
    $1 == "lpf_r_ohm" || $1 == "lpf_c1_f" || $1 == "lpf_c2_f" { print $1, $2 * rc; next }
    { print }
    END {
      r = fr / f0
      for (b in bands) {
        m = v[b, "0.60"]
        for (x in vs) printf "tune %s %s %.6e\n", b, x, (m + kv * (v[b, x] - m)) * r
      }
    }' params_typ.txt > "params_est_$1.txt"
}
est slow 318.75e6 1.14 1.425 125 1.407 0.578 0.845 1.1
est fast 306.25e6 1.26 1.575 -40 0.725 1.056 0.833 0.9
echo "wrote params_est_slow.txt and params_est_fast.txt"
