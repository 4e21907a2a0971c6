#!/usr/bin/env bash
# Tests of tools/power_blocks.sh, the datasheet's section "Power by block in lock" (run from the
# project's root, or `bash tests/power_blocks/run_tests.sh`), on tests/cases/power_blocks/ (see its
# README.md):
#   known         run/: the table as expected.md holds it (each group's mW to 4 digits and its share of
#                 the row power; vco 8.0625 mW of 16.0775712 is 50.1 %), the run's command and folder,
#                 the source from cells.spice (sampler and pump extracted by the project)
#   schematic     run/ with no cell marked extracted in cells.spice: the source says schematic
#   failures      each must exit 2, say why and leave no output file (an old one is removed):
#                 no run folder, no loop folder at typ, no lock_power.txt, no values.csv, no
#                 cells.spice, a group missing, a group the table does not list, a figure that is
#                 not a number, a figure given twice, a line that is not 'name = number', the
#                 groups not summing to power_sum_mw, the groups 0.6 % off power_mw, power_mw not
#                 the row power of values.csv (another run), no row power at typ, cells.spice of
#                 another bench, an extraction by someone unknown, no --command
# SHOW=1 prints each failure case's message.
# shellcheck source=tests/harness.sh
source "$(dirname "$0")/../harness.sh"
C=tests/cases/power_blocks
CMD='signoff run signoff/nossclk.toml'
gen() { bash tools/power_blocks.sh --run "$1" --command "$CMD" --out "$2" 2> "$T/err"; }

gen "$C/run" "$T/out.md"; rc=$?
if [ "$rc" = 0 ] && cmp -s "$T/out.md" "$C/expected.md"; then ok known
else no known "exit $rc, or the table differs from expected.md: $(diff "$T/out.md" "$C/expected.md" 2>&1 | head -5 | tr '\n' ' ')"; fi
gen "$C/run" "$T/out2.md" && cmp -s "$T/out.md" "$T/out2.md" && ok again || no again "a second run gave another table"
grep -q '^| vco | .* | 8.062 | 50.1 % |$' "$T/out.md" && grep -q '^| div23 | .* | 0.00015 | 0.0 % |$' "$T/out.md" \
  && grep -q 'Source (the run.s cells.spice): the extracted loop: sampler and pump (sspd_cp) extracted by the project, every other block from its schematic' "$T/out.md" \
  && ok known_points || no known_points "the vco or div23 line, or the source, is not as expected"

rm -rf "$T/sch"; cp -r "$C/run" "$T/sch"; sed -i '/extracted by/d' "$T/sch/spec/loop/typ/cells.spice"
gen "$T/sch" "$T/sch.md"; rc=$?
[ "$rc" = 0 ] && grep -q 'Source (the run.s cells.spice): schematic: every block from its schematic, no cell extracted\.' "$T/sch.md" \
  && ok schematic || no schematic "exit $rc, or no schematic source"

# failure cases: a copy of run/ with one fault (FILE relative to the copy, and a sed script or rm)
bad() { # NAME FILE SEDSCRIPT|-rm
  local name=$1 file=$2 what=$3 d="$T/$1" rc
  rm -rf "$d"; cp -r "$C/run" "$d"
  if [ "$what" = -rm ]; then rm -rf "${d:?}/$file"; else sed -i -e "$what" "$d/$file"; fi
  echo stale > "$T/$name.md"
  gen "$d" "$T/$name.md"; rc=$?
  [ -z "${SHOW:-}" ] || echo "  $name: $(cat "$T/err")"
  if [ "$rc" = 2 ] && [ ! -e "$T/$name.md" ] && [ ! -e "$T/$name.md.tmp" ] && grep -q '^power_blocks: ' "$T/err"; then ok "$name"
  else no "$name" "exit $rc, not 2, or an output file left, or no message ($(head -c 200 "$T/err"))"; fi
}
L=spec/loop/typ
bad no_loop_folder "$L" -rm
bad no_lock_power "$L/lock_power.txt" -rm
bad no_values "spec/values.csv" -rm
bad no_cells "$L/cells.spice" -rm
bad group_missing "$L/lock_power.txt" '/^power_fll_cp_mw/d'
bad group_unknown "$L/lock_power.txt" '$a power_extra_mw = 0'
bad not_number "$L/lock_power.txt" 's/^power_vco_mw = .*/power_vco_mw = 8.06x/'
bad twice "$L/lock_power.txt" '$a power_vco_mw = 8.0625'
bad not_name_value "$L/lock_power.txt" '$a power_vco_mw 8.0625'
bad sum_not_file "$L/lock_power.txt" 's/^power_sum_mw = .*/power_sum_mw = 16.08/'
bad sum_off_total "$L/lock_power.txt" 's/^power_mw = .*/power_mw = 16.1740366/'
bad other_run "spec/values.csv" 's/^power,typ,.*/power,typ,16.0775,mW,schematic/'
bad no_row "spec/values.csv" '/^power,typ,/d'
bad other_bench "$L/cells.spice" '1s/.*/* The cells of bench vco/'
bad unknown_extractor "$L/cells.spice" 's/extracted by the project/extracted by hand/'
echo stale > "$T/norun.md"
gen "$T/no_such_run" "$T/norun.md"; rc=$?
[ "$rc" = 2 ] && [ ! -e "$T/norun.md" ] && ok no_run || no no_run "exit $rc, not 2, or the old output left"
out=$(bash tools/power_blocks.sh --run "$C/run" --out "$T/nocmd.md" 2>/dev/null); rc=$?
[ "$rc" = 2 ] && [ ! -e "$T/nocmd.md" ] && ok no_command || no no_command "exit $rc, not 2"

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
