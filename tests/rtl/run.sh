#!/usr/bin/env bash
# The logic's unit bench (tests/rtl/tb_units.sv around rtl/*.sv, Icarus).
# Builds into $SIGNOFF_DIR/rtl_units (under signoff) or build/rtl_units, runs it, prints its cases
# and its closing line 'N passed, M failed', then unit_cases = N+M and unit_failures = M.
# Exits non-zero if the build or the run fails, if the closing line is missing, if fewer cases ran
# than the bench holds, or if any case failed.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build}/rtl_units
mkdir -p "$out" || exit 1

for t in iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || { echo "unit bench: $t not found" >&2; exit 1; }
done

if ! iverilog -g2012 -Wall -o "$out/tb_units.vvp" -s tb_units "$root"/rtl/*.sv \
     "$root/tests/rtl/tb_units.sv" > "$out/build.log" 2>&1 || [ -s "$out/build.log" ]; then
  cat "$out/build.log" >&2
  echo "unit bench: the build failed or printed warnings" >&2
  exit 1
fi

vvp -n "$out/tb_units.vvp" > "$out/run.log" 2>&1
rc=$?
grep '^case ' "$out/run.log"
if [ $rc -ne 0 ]; then
  cat "$out/run.log" >&2
  echo "unit bench: vvp exited with $rc" >&2
  exit 1
fi

line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/run.log" | tail -n 1)
if [ -z "$line" ]; then
  echo "unit bench: no closing 'N passed, M failed' line in $out/run.log" >&2
  exit 1
fi
echo "$line"
p=${line%% passed*}
f=${line#*passed, }
f=${f%% failed}
listed=$(grep -c '^case ' "$out/run.log")
# the number of report(...) calls the bench makes when it runs to its end
expected=$(grep -E '^\s*(report|count_case|search_case|trim_case|fgate_case)\(' "$root/tests/rtl/tb_units.sv" |
  grep -vc 'report(name,')
echo "unit_cases = $((p + f))"
echo "unit_failures = $f"
if [ "$listed" -ne $((p + f)) ]; then
  echo "unit bench: $listed case lines against $((p + f)) counted" >&2
  exit 1
fi
if [ $((p + f)) -lt "$expected" ]; then
  echo "unit bench: $((p + f)) cases ran, the bench holds $expected" >&2
  exit 1
fi
[ "$f" -eq 0 ]
