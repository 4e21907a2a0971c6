#!/usr/bin/env bash
# Tests of benches/loop_power.sh (run from the project's root after make, or
# `bash tests/loop_power/run_tests.sh`), on the made-up tables that tests/cases/loop_power/make_waves.sh
# writes (see its README.md), and of its groups against circuits/nossclk_analog.spice and benches/loop.sp:
#   known          every feed's current given; the vco's a ramp (4, 5, 9 mA at 0, 0.5, 1 ns), whose
#                  mean over the window 0.25 to 0.75 ns is 5.375 mA (8.0625 mW; over the whole run
#                  it would be 5.75 mA): each group's known power, the vcc and vdd feeds of bias
#                  (0.3 and 0.1 mA: 0.57 mW, 0.51 with the supplies swapped), the sum 16.0775712 mW
#   tolerance      the total 0.4 % above and below the sum passes; 0.6 % above or below fails
#   missing_col    the helper pump's vdd feed missing: must fail
#   garbled        a current that is not a number: must fail
#   bad arguments  a window outside the data, a total of 0, a supply that is not a number, too few
#                  arguments: must fail
#   the top        --columns lists exactly the top's sense resistors, each from the supply that its
#                  name says; no block instance of the top is left on the bare vcc or vdd; every
#                  column is saved by benches/loop.sp
# shellcheck source=tests/harness.sh
source "$(dirname "$0")/../harness.sh"
bash tests/cases/loop_power/make_waves.sh "$T" || { echo "case make_waves: FAIL (tests/cases/loop_power/make_waves.sh)"; echo "0 passed, 1 failed"; exit 1; }
C=$T
W0=0.25e-9; W1=0.75e-9
SUM=16.0775712
run() { bash benches/loop_power.sh "$@" 2>/dev/null; }
fig() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }'; }
near() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= t) }'; }

out=$(run "$C/known.wave" $W0 $W1 1.5 1.2 $SUM); rc=$?
if [ "$rc" != 0 ]; then no known "exit $rc"; else
  good=1
  for want in "bias 0.57" "refbuf 0.24" "sspd_cp 2.1" "pulser 0.12" "lockcmp 0.06" "lpf 0.0012" "vco 8.0625" \
      "div1 1.8000012" "div23 0.00015" "fbdiv 0.0024" "clkdiv 0.12" "pfd_dz 0.00012" "fll_cp 0.0012" "outbuf 3" "sum $SUM"; do
    set -- $want
    v=$(echo "$out" | fig "power_$1_mw")
    near "$v" "$2" 1e-9 || { no known "power_$1_mw = '$v', not $2"; good=0; }
  done
  n=$(echo "$out" | grep -c ' = ')
  [ "$n" = 15 ] || { no known "$n figures, not 15 (14 groups and the sum)"; good=0; }
  [ "$good" = 1 ] && ok known
fi

for f in 1.004 0.996; do
  t=$(awk -v s=$SUM -v f=$f 'BEGIN { printf "%.9g", s*f }')
  out=$(run "$C/known.wave" $W0 $W1 1.5 1.2 "$t"); rc=$?
  [ "$rc" = 0 ] && [ -n "$out" ] && ok "tolerance_$f" || no "tolerance_$f" "exit $rc with a total of $t mW (0.4 % off the sum)"
done
for f in 1.006 0.994; do
  t=$(awk -v s=$SUM -v f=$f 'BEGIN { printf "%.9g", s*f }')
  out=$(run "$C/known.wave" $W0 $W1 1.5 1.2 "$t"); rc=$?
  [ "$rc" = 2 ] && [ -z "$out" ] && ok "tolerance_$f" || no "tolerance_$f" "exit $rc, not 2, with a total of $t mW (0.6 % off the sum), or printed '$out'"
done

for c in missing_col garbled; do
  out=$(run "$C/$c.wave" $W0 $W1 1.5 1.2 $SUM); rc=$?
  [ "$rc" = 2 ] && [ -z "$out" ] && ok "$c" || no "$c" "exit $rc, not 2, or printed '$out'"
done
bad() { # NAME ARGS...: must exit 2 and print nothing
  local name=$1 out rc; shift
  out=$(run "$@"); rc=$?
  [ "$rc" = 2 ] && [ -z "$out" ] && ok "$name" || no "$name" "exit $rc, not 2, or printed '$out'"
}
bad window_outside "$C/known.wave" $W0 2e-9 1.5 1.2 $SUM
bad total_zero "$C/known.wave" $W0 $W1 1.5 1.2 0
bad vcc_not_number "$C/known.wave" $W0 $W1 1.5V 1.2 $SUM
bad too_few "$C/known.wave" $W0 $W1 1.5 1.2
bad no_file "$C/no_such.wave" $W0 $W1 1.5 1.2 $SUM

# the groups against the top and the deck body
cols=$(bash benches/loop_power.sh --columns | tr ' ' '\n' | sort)
top=$(awk '/^\.subckt nossclk_analog/ { s = 1; next } /^\.ends/ { s = 0 } s && /^[Rr]p/ { print tolower($1) }' circuits/nossclk_analog.spice \
  | sed 's/.*/@r.xtop.&[i]/' | sort)
[ -n "$cols" ] && [ "$cols" = "$top" ] && ok columns_are_the_feeds \
  || no columns_are_the_feeds "loop_power.sh --columns and the top's Rp* lines differ: $(diff <(echo "$cols") <(echo "$top") | tr '\n' ' ')"
badfeed=$(awk '/^\.subckt nossclk_analog/ { s = 1; next } /^\.ends/ { s = 0 }
  s && /^[Rr]p/ { n = tolower($1); sup = (n ~ /^rpcc_/) ? "vcc" : ((n ~ /^rpdd_/) ? "vdd" : "?")
    if ($2 != sup || index($3, sup "_") != 1 || NF != 4 || $4 != "1e-6") print $0 }' circuits/nossclk_analog.spice)
[ -z "$badfeed" ] && ok feeds_from_their_supply || no feeds_from_their_supply "$badfeed"
bare=$(awk '/^\.subckt nossclk_analog/ { s = 1; next } /^\.ends/ { s = 0 }
  s && /^[Xx]/ { for (i = 2; i <= NF; i++) if ($i == "vcc" || $i == "vdd") { print $1; break } }' circuits/nossclk_analog.spice)
nx=$(awk '/^\.subckt nossclk_analog/ { s = 1; next } /^\.ends/ { s = 0 } s && /^[Xx]/ { n++ } END { print n + 0 }' circuits/nossclk_analog.spice)
[ -z "$bare" ] && [ "$nx" -ge 15 ] && ok no_block_on_bare_supply || no no_block_on_bare_supply "on the bare supply: ${bare:-none}; $nx instances"
saved=$(awk '/^\.save/ { for (i = 2; i <= NF; i++) print $i }' benches/loop.sp | sort)
missing=$(comm -23 <(echo "$cols") <(echo "$saved"))
[ -z "$missing" ] && ok columns_saved || no columns_saved "benches/loop.sp does not save: $missing"

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
