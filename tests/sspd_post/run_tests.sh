#!/usr/bin/env bash
# Tests of benches/sspd_post.sh on made-up tables (run from the project's root after make, or
# `bash tests/sspd_post/run_tests.sh`). Each case folder (tests/cases/sspd_post/) holds the deck's tables:
#   known          four holds at pe 5, 2.5, 0, -2.5 ps with q = 0.4 fC/ps (pe - 1 ps) and
#                  vh = -10 mV/ps pe, tau 300 ps: zero 1 ps; the cycle before the last carries
#                  0.004 fC more at hold 1 and 0.012 fC at hold 2 (0.01 and 0.03 ps: the larger
#                  is 0.03), and 0.2 fC at hold 3, which does not bracket the zero (not judged)
#   known_swapped  the same holds run in the other order (rising pe): the same figures
#   known_tail     known with tail 1: at the last hold's phase (-2.5 ps, q -1.4 fC) the cycle at
#                  out 0.2 V puts 0.3 fC more (+1 uA over 300 ps), the one at 1.0 V 0.6 fC less
#                  (-2 uA); without its sspd_out.txt it must fail
#   unsettled      hold 1 (bracketing the zero) moved 0.1 fC = 0.25 ps over its last two cycles:
#                  more than the post's 0.2 ps, must fail
#   missing_cycle  hold 2 lacks its last cycle: must fail (never read the cycle before as held)
#   no_zero        the charge never changes sign: must fail
#   garbled        a field that is not a number: must fail
#   no_mode        sspd_mode.txt without nph, nfirst, nhold: must fail
# shellcheck source=tests/harness.sh
source "$(dirname "$0")/../harness.sh"
runcase() { # CASE: copy it and run the post; prints its stdout, returns its status
  rm -rf "${T:?}/$1"; cp -r "tests/cases/sspd_post/$1" "$T/$1"
  SIGNOFF_DIR="$T/$1" bash benches/sspd_post.sh 2>/dev/null
}
fig() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }'; }
near() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= t) }'; }
for c in known known_swapped; do
  out=$(runcase "$c"); rc=$?
  [ "$rc" = 0 ] || { no "$c" "exit $rc"; continue; }
  good=1
  for want in "phase_err_ps 1 1e-9" "hold_settle_ps 0.03 1e-6" "hold_drift_ps 0 0" "kss_ua_per_rad 1.98944 1e-4" \
      "gm_us 133.333 1e-3" "held_slope_mv_per_ps -10 1e-6" "pulse_ps 300 1e-6" "window_lo_ps -2.5 0" \
      "window_hi_ps 5 0" "sspd_power_mw 1.35 1e-9" "window_runs 1 0"; do
    set -- $want
    v=$(echo "$out" | fig "$1")
    near "$v" "$2" "$3" || { no "$c" "$1 = '$v', not $2"; good=0; }
  done
  [ "$good" = 1 ] && ok "$c"
done

out=$(runcase known_tail); rc=$?
lo=$(echo "$out" | fig i_err_lo_ua); hi=$(echo "$out" | fig i_err_hi_ua)
[ "$rc" = 0 ] && near "$lo" 1 1e-4 && near "$hi" -2 1e-4 && ok known_tail || no known_tail "exit $rc, i_err_lo_ua '$lo', i_err_hi_ua '$hi'"
cp -r tests/cases/sspd_post/known_tail "$T/known_tail_no_out"; rm -f "$T/known_tail_no_out/sspd_out.txt"
out=$(SIGNOFF_DIR="$T/known_tail_no_out" bash benches/sspd_post.sh 2>/dev/null); rc=$?
[ "$rc" = 2 ] && [ -z "$out" ] && ok known_tail_no_out || no known_tail_no_out "exit $rc, not 2"
for c in unsettled missing_cycle no_zero garbled no_mode; do
  out=$(runcase "$c"); rc=$?
  [ "$rc" = 2 ] && [ -z "$out" ] && ok "$c" || no "$c" "exit $rc, not 2, or printed '$out'"
done
echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
