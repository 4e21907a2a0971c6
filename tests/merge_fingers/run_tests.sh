#!/usr/bin/env bash
# Tests of layout/merge_fingers.awk (make test): a made-up extraction with a known answer, worked
# out by hand in expected.spice (fingers in either drain-source order, a device whose channel nets
# are one net, fingers with as = 0 (the kit then computes their junctions) kept apart from the
# others, devices that differ only in w or in model and so stay apart, a non-MOS line and the
# capacitances copied unchanged), and inputs that must fail with exit 2.
set -u
cd "$(dirname "$0")/../cases/merge_fingers"
AWK=../../../layout/merge_fingers.awk
pass=0; fail=0
ok() { echo "case $1: pass"; pass=$((pass + 1)); }
no() { echo "case $1: FAIL ($2)"; fail=$((fail + 1)); }
out=$(awk -f "$AWK" fingers.spice 2>/dev/null) && [ "$out" = "$(cat expected.spice)" ] \
  && ok known_answer || no known_answer "output differs from expected.spice"
msg=$(awk -f "$AWK" fingers.spice 2>&1 >/dev/null)
[ "$msg" = "merge_fingers: 10 MOS instances read, 7 written" ] && ok counts || no counts "stderr '$msg'"
# the same fingers in the other order of lines give the same merged instance
out=$(awk 'NR == 3 { l3 = $0; next } NR == 4 { print; print l3; next } { print }' fingers.spice | awk -f "$AWK" 2>/dev/null | grep '^X[01] ')
[ "$out" = "X1 a g b gnd sg13_lv_nmos ad=6e-13 pd=4e-06 as=2e-13 ps=1.5e-06 w=1u l=0.13u pre_layout=0 m=2" ] \
  && ok fingers_other_order || no fingers_other_order "got '$out'"
for f in garbled_m garbled_number missing_ad no_equals; do
  awk -f "$AWK" "$f.spice" > /dev/null 2>&1; rc=$?
  [ "$rc" = 2 ] && ok "$f" || no "$f" "exit $rc, not 2"
done
awk -f "$AWK" no_such_file.spice > /dev/null 2>&1; rc=$?
[ "$rc" != 0 ] && ok missing_file || no missing_file "exit 0"
echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
