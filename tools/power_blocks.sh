#!/usr/bin/env bash
# power_blocks: the datasheet's section "Power by block in lock", a markdown table generated from a
# signoff run's loop bench at typ (make datasheet passes it to nossclk_datasheet as a --section).
#
#   bash tools/power_blocks.sh --run DIR --command TEXT --out FILE
#
# DIR is a signoff output folder of signoff/nossclk.toml (build/signoff/nossclk) and TEXT the command
# that made it. It reads, in DIR/spec/loop/typ/ (the loop bench's run folder at typ):
#   lock_power.txt  written by benches/loop.sh: 'name = number' lines (and # comments): stop_cycles,
#                   tail_from_s, tail_to_s, power_mw, power_GROUP_mw for each group below and
#                   power_sum_mw (benches/loop_power.sh: each group's supply feeds in
#                   circuits/nossclk_analog.spice, over the lock pass's last 10 reference cycles)
#   cells.spice     the netlist that signoff wrote for that run: its first line must be
#                   '* The cells of bench loop'; each '* CELL, extracted by WHO' line marks a cell
#                   that the run simulated from its extraction (the source column says so)
# and DIR/spec/values.csv, whose row power at typ must be the file's power_mw: the table and the
# datasheet's row power come from one run.
# It writes FILE: a paragraph naming the run, the folder and the source, then one line a group
# (its blocks, mW, share of power_mw), the groups' sum and power_mw.
#
# Every group must be in the file once, and no other power_*_mw figure (a group that the bench
# added and this table lacks fails); the groups must sum to power_sum_mw (within rounding, 1e-6 of
# power_mw) and to power_mw within 0.5 % (the bench's own check). Any missing or garbled input
# prints "power_blocks: ..." on stderr, writes no FILE (an old one is removed) and exits 2.
# Tests: tests/power_blocks/run_tests.sh on tests/cases/power_blocks/.
set -euo pipefail

# group, and what it holds (circuits/nossclk_analog.spice's header), in the bench's order
GROUPS_TABLE='bias|bias: the current reference, with the 50 uA ib_* currents that it hands to the other blocks and its vmid divider
refbuf|refbuf: the reference buffer
sspd_cp|sspd_cp: the sampler and the pump
pulser|pulser: the pump pulse
lockcmp|lockcmp: the lock comparator
lpf|lpf: the loop filter (its hold divider and switch driver; hold low)
vco|vco with its coil: the oscillator and its tank
div1|div2_cml, the first: the tank'"'"'s load, on in lock
div23|div2_cml, the second and third (div_en low)
fbdiv|div4_tspc to fb_clk, the helper'"'"'s divider (div_en low)
clkdiv|div4_tspc to clk, the logic'"'"'s clock (on)
pfd_dz|pfd_dz: the helper'"'"'s PFD (fll_en low)
fll_cp|fll_cp: the helper'"'"'s pump (fll_en low)
outbuf|outbuf: the 10 GHz CML output buffer'

fail() { echo "power_blocks: $*" >&2; [ -z "${OUT:-}" ] || rm -f "$OUT" "$OUT.tmp"; exit 2; }
RUN= CMD= OUT=
while [ $# -gt 0 ]; do
  case "$1" in
    --run) [ $# -ge 2 ] || fail "--run needs a folder"; RUN=$2; shift 2 ;;
    --command) [ $# -ge 2 ] || fail "--command needs a text"; CMD=$2; shift 2 ;;
    --out) [ $# -ge 2 ] || fail "--out needs a file"; OUT=$2; shift 2 ;;
    *) fail "unknown argument '$1' (usage: power_blocks.sh --run DIR --command TEXT --out FILE)" ;;
  esac
done
[ -n "$OUT" ] || fail "no --out FILE"
[ -n "$RUN" ] || fail "no --run DIR"
[ -n "$CMD" ] || fail "no --command TEXT (the command that made the run)"
rm -f "$OUT" "$OUT.tmp"
LOOP="$RUN/spec/loop/typ"
[ -d "$LOOP" ] || fail "no loop bench run folder at typ: $LOOP (run make signoff first)"
PWF="$LOOP/lock_power.txt"
[ -f "$PWF" ] || fail "no $PWF: the run's loop bench wrote no power by block"
[ -f "$LOOP/cells.spice" ] || fail "no $LOOP/cells.spice"
[ -f "$RUN/spec/values.csv" ] || fail "no $RUN/spec/values.csv"

isnum() { [[ "$1" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; }
# the figures: every line a comment, blank, or 'name = number'; each name once
declare -A FIG=()
ln=0
while IFS= read -r line || [ -n "$line" ]; do
  ln=$((ln + 1))
  [[ "$line" =~ ^[[:space:]]*(#.*)?$ ]] && continue
  read -r n eq v extra <<<"$line"
  [ "$eq" = "=" ] && [ -n "$v" ] && [ -z "${extra:-}" ] && [[ "$n" =~ ^[a-z0-9_]+$ ]] \
    || fail "$PWF line $ln is not 'name = number': $line"
  isnum "$v" || fail "$PWF line $ln: $n = '$v' is not a number"
  [ -z "${FIG[$n]+x}" ] || fail "$PWF gives $n twice"
  FIG[$n]=$v
done < "$PWF"
need() { [ -n "${FIG[$1]+x}" ] || fail "no $1 in $PWF"; }
for n in stop_cycles tail_from_s tail_to_s power_mw power_sum_mw; do need "$n"; done
declare -A KNOWN=([power_mw]=1 [power_sum_mw]=1)
while IFS='|' read -r g _; do need "power_${g}_mw"; KNOWN[power_${g}_mw]=1; done <<<"$GROUPS_TABLE"
for n in "${!FIG[@]}"; do
  [[ "$n" =~ ^power_.*_mw$ ]] && [ -z "${KNOWN[$n]+x}" ] && fail "$PWF has $n, a group that this table does not list"
done
TOTAL=${FIG[power_mw]}
awk -v t="$TOTAL" 'BEGIN { exit !(t > 0) }' || fail "power_mw = $TOTAL in $PWF is not positive"

# the sum: as the file gives it, and as the bench's check (0.5 % of power_mw)
SUM=0
while IFS='|' read -r g _; do SUM=$(awk -v s="$SUM" -v p="${FIG[power_${g}_mw]}" 'BEGIN { printf "%.12g", s + p }'); done <<<"$GROUPS_TABLE"
awk -v s="$SUM" -v f="${FIG[power_sum_mw]}" -v t="$TOTAL" 'BEGIN { d = s - f; if (d < 0) d = -d; exit !(d <= 1e-6*t) }' \
  || fail "the groups in $PWF sum to $SUM mW, not its power_sum_mw ${FIG[power_sum_mw]}"
awk -v s="$SUM" -v t="$TOTAL" 'BEGIN { d = s - t; if (d < 0) d = -d; exit !(d <= 0.005*t) }' \
  || fail "the groups in $PWF sum to $SUM mW, more than 0.5 % off its power_mw $TOTAL"

# the same run's row power at typ
ROW=$(awk -F, '$1 == "power" && $2 == "typ" { print $3; n++ } END { exit n != 1 }' "$RUN/spec/values.csv") \
  || fail "not one row power at typ in $RUN/spec/values.csv"
isnum "$ROW" || fail "the row power at typ in $RUN/spec/values.csv is '$ROW', not a number"
awk -v r="$ROW" -v t="$TOTAL" 'BEGIN { d = r - t; if (d < 0) d = -d; exit !(d <= 1e-9*t) }' \
  || fail "power_mw $TOTAL in $PWF is not the row power at typ ($ROW mW) of $RUN/spec/values.csv: not one run"

# the source: the cells that the run simulated from their extraction
[ "$(head -n 1 "$LOOP/cells.spice")" = "* The cells of bench loop" ] \
  || fail "$LOOP/cells.spice does not begin '* The cells of bench loop'"
plain() { case "$1" in sspd_cp) echo "sampler and pump (sspd_cp)" ;; *) echo "$1" ;; esac; }
EXT=$(awk '/^\* [A-Za-z0-9_]+, extracted by / { c = $2; sub(/,$/, "", c); w = $0; sub(/^\* [^,]*, extracted by /, "", w); print c "|" w }' "$LOOP/cells.spice")
bad=$(awk '/^\* [A-Za-z0-9_]+, extracted by / && $0 !~ /extracted by (the project|Magic)$/' "$LOOP/cells.spice")
[ -z "$bad" ] || fail "$LOOP/cells.spice marks an extraction by someone unknown: $bad"
dup=$(awk -F'|' '{ n[$1]++ } END { for (c in n) if (n[c] > 1) print c }' <<<"$EXT")
[ -z "$dup" ] || fail "$LOOP/cells.spice marks $dup as extracted twice"
if [ -z "$EXT" ]; then
  SRC="schematic: every block from its schematic, no cell extracted"
else
  SRC="the extracted loop: "
  first=1
  while IFS='|' read -r c w; do
    [ "$first" = 1 ] || SRC+=", "
    SRC+="$(plain "$c") extracted by $w"; first=0
  done <<<"$EXT"
  SRC+=", every other block from its schematic (with its estimated wire loads)"
fi

mw() { awk -v x="$1" 'BEGIN { printf "%.4g", x }'; }   # 4 significant digits
pct() { awk -v x="$1" -v t="$TOTAL" 'BEGIN { printf "%.1f %%", 100*x/t }'; }
{
  echo "Power in lock of each block group, from the whole transistor loop at typ: the loop bench's lock"
  echo "pass (benches/loop.sh), each group's mean supply current from vcc and vdd times its supply over the"
  echo "last 10 reference cycles of the run stopped at ${FIG[stop_cycles]} cycles after the enable (from ${FIG[tail_from_s]} to"
  echo "${FIG[tail_to_s]} s: helper off, second and third dividers off), each group fed through sense resistors of its"
  echo "own in the analog top (circuits/nossclk_analog.spice, whose header lists them; benches/loop_power.sh)."
  echo "Simulated, not a sum of estimates. The share is of the row power, the same run's power from both"
  echo "supplies in lock."
  echo
  echo "Run: \`$CMD\`, folder $RUN, file $PWF. Source (the run's cells.spice): $SRC."
  echo
  echo "| group | blocks | power (mW) | share |"
  echo "|---|---|---|---|"
  while IFS='|' read -r g what; do
    echo "| $g | $what | $(mw "${FIG[power_${g}_mw]}") | $(pct "${FIG[power_${g}_mw]}") |"
  done <<<"$GROUPS_TABLE"
  echo "| sum of the groups | | $(mw "$SUM") | $(pct "$SUM") |"
  echo "| power (row power at typ: the supplies' currents) | | $(mw "$TOTAL") | 100.0 % |"
} > "$OUT.tmp"
mv "$OUT.tmp" "$OUT"
