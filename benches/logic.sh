#!/usr/bin/env bash
# logic: the logic's self-checking bench (the command bench "logic" of signoff/nossclk.toml,
# no_corners: it simulates no transistor corner; `make logic` runs it through signoff sim).
#
# 1. build/model/nossclk_model logic: the cases close their loops around the event model with the
#    Verilated rtl/nossclk_ctrl.sv (model/bench.cpp lists them: the three corners' block
#    figures, a target that no band reaches (both ends), targets next to the end bands at fast
#    (inside and outside their reach), the acquisition time-out, every band forced at each corner
#    (lock at 32 fref or FAIL, never a lock at a harmonic or an aliased read), the trim's band
#    register (both ways), at every corner kicks that the loop absorbs (no loss of lock) and offsets it cannot
#    ride (loss of lock, relock), loss of lock and relock, the LOL_CNT threshold, FLL to IDLE on
#    run low and restart, the helper order at every transition, a reset in mid-search, register
#    overrides, the LOCK_CNT threshold), and the kick table of loss of lock at every corner (kicks
#    of 50 ns to 3 us and offsets of 10 us: raised before the kick ends if the loop slipped a cycle
#    in it, never if it slipped none; docs/notes/logic-lol-score.md). The corners' block figures
#    are the params files of tests/cases/model/ (below); the cases not named for a corner use
#    typ's (the end-band cases fast's); the kick table uses params_CORNER.txt (a run with the
#    drawn cell's extraction).
#    It prints a line a case, then failures = N (failed cases), cases = N and misses = N (the kick
#    table's listed misses: kicks known to break its rule, printed and counted, not failures).
# 2. tests/rtl/run.sh: the logic's own Icarus unit bench (unit_cases, unit_failures); its cases and
#    failures are added into the two figures (model_cases, model_failures, unit_cases and
#    unit_failures are printed apart too).
# 3. tests/reset/run.sh: the Icarus reset test of the logic, which prints reset_unknown_bits.
# The model is (re)built first (make -C model: a no-op when it is up to date), so that the logic it
# runs is the rtl/ of this tree, a planted fault included.
# A case that can't run counts as a failure; a missing tool or figure exits non-zero.
set -euo pipefail
ROOT=$(pwd)
MODEL="$ROOT/build/model/nossclk_model"
make -s -C "$ROOT/model" > /dev/null || { echo "logic: make -C model failed" >&2; exit 2; }
[ -x "$MODEL" ] || { echo "logic: $MODEL is not built (make -C model)" >&2; exit 2; }
# signoff's netlist is read so that the bench is tied to this run (the logic has no analog cell)
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  [ -r "$SIGNOFF_NETLIST" ] || { echo "logic: $SIGNOFF_NETLIST is not readable" >&2; exit 2; }
  wc -c < "$SIGNOFF_NETLIST" > /dev/null
fi
OUT=${SIGNOFF_DIR:-$ROOT/build/logic}
mkdir -p "$OUT"
# each corner's params: the committed copy of a block characterisation (params_CORNER.txt, made by
# tests/cases/model/snapshot.sh from a blockruns.sh run) where there is one, else the estimate
# scaled from typ's (params_est_CORNER.txt, tests/cases/model/estimate.sh), else the hand-made test
# input (params_hand_CORNER.txt); the bench says which it used
declare -A PF
for c in typ slow fast; do
  if [ -s "$ROOT/tests/cases/model/params_$c.txt" ]; then PF[$c]="$ROOT/tests/cases/model/params_$c.txt"
  elif [ -s "$ROOT/tests/cases/model/params_est_$c.txt" ]; then PF[$c]="$ROOT/tests/cases/model/params_est_$c.txt"
  elif [ -s "$ROOT/tests/cases/model/params_hand_$c.txt" ]; then PF[$c]="$ROOT/tests/cases/model/params_hand_$c.txt"
  else echo "logic: no params file for corner $c in tests/cases/model/" >&2; exit 2; fi
  echo "# corner $c: ${PF[$c]#$ROOT/}"
  [ -s "$ROOT/tests/cases/model/params_$c.txt" ] || { echo "logic: tests/cases/model/params_$c.txt (the kick table's params) is missing" >&2; exit 2; }
done
echo "# the kick table: tests/cases/model/params_{typ,slow,fast}.txt"

K="$ROOT/tests/cases/model/params"
"$MODEL" logic --typ "${PF[typ]}" --slow "${PF[slow]}" --fast "${PF[fast]}" \
  --kick-typ "${K}_typ.txt" --kick-slow "${K}_slow.txt" --kick-fast "${K}_fast.txt" > "$OUT/logic_cases.txt" 2> "$OUT/logic_cases.err" || {
  echo "logic: nossclk_model logic failed" >&2; cat "$OUT/logic_cases.err" >&2; exit 1; }
fig() { # NAME FILE: the integer value of 'NAME = N' in FILE, or fail
  awk -v n="$1" '$1 == n && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3; f = 1 } END { if (!f) exit 1 }' "$2" ||
    { echo "logic: no figure $1 in $2" >&2; exit 1; }
}
grep -v -E '^(failures|cases|misses) =' "$OUT/logic_cases.txt"
MF=$(fig failures "$OUT/logic_cases.txt"); MC=$(fig cases "$OUT/logic_cases.txt"); MM=$(fig misses "$OUT/logic_cases.txt")

[ -f "$ROOT/tests/rtl/run.sh" ] || { echo "logic: tests/rtl/run.sh (the logic's unit bench) is missing" >&2; exit 2; }
set +e
bash "$ROOT/tests/rtl/run.sh" > "$OUT/unit.txt" 2> "$OUT/unit.err"
urc=$?
set -e
UC=$(fig unit_cases "$OUT/unit.txt"); UF=$(fig unit_failures "$OUT/unit.txt")
if [ "$urc" -ne 0 ] && [ "$UF" -eq 0 ]; then
  echo "logic: tests/rtl/run.sh exited $urc with no failure counted" >&2; cat "$OUT/unit.err" >&2; exit 1
fi
echo "model_cases = $MC"
echo "model_failures = $MF"
echo "unit_cases = $UC"
echo "unit_failures = $UF"
echo "cases = $((MC + UC))"
echo "failures = $((MF + UF))"
echo "misses = $MM"

[ -f "$ROOT/tests/reset/run.sh" ] || { echo "logic: tests/reset/run.sh (the Icarus reset test) is missing" >&2; exit 2; }
bash "$ROOT/tests/reset/run.sh" > "$OUT/reset.txt" 2> "$OUT/reset.err" || {
  echo "logic: the reset test failed to run" >&2; cat "$OUT/reset.err" >&2; exit 1; }
v=$(awk '$1 == "reset_unknown_bits" && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3; f = 1 } END { if (!f) exit 1 }' "$OUT/reset.txt") ||
  { echo "logic: no reset_unknown_bits from tests/reset/run.sh" >&2; cat "$OUT/reset.txt" >&2; exit 1; }
echo "reset_unknown_bits = $v"
