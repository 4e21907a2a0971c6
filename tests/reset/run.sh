#!/usr/bin/env bash
# The Icarus reset test of the logic (tests/reset/tb_reset.sv around rtl/*.sv).
# Builds with iverilog -g2012 into $SIGNOFF_DIR/reset (under signoff) or build/reset, runs it, and
# prints reset_checks, reset_value_errors and reset_unknown_bits = N. Exits non-zero if the build or
# the run fails, if a figure is missing or not a number, or if any figure but reset_checks is not 0.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build}/reset
mkdir -p "$out" || exit 1

for t in iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || { echo "reset test: $t not found" >&2; exit 1; }
done

if ! iverilog -g2012 -Wall -o "$out/tb_reset.vvp" -s tb_reset "$root"/rtl/*.sv \
     "$root/tests/reset/tb_reset.sv" > "$out/build.log" 2>&1; then
  cat "$out/build.log" >&2
  echo "reset test: the build failed" >&2
  exit 1
fi
if [ -s "$out/build.log" ]; then
  # any warning of the build is shown, and fails the test
  cat "$out/build.log" >&2
  echo "reset test: the build printed warnings" >&2
  exit 1
fi

vvp -n "$out/tb_reset.vvp" > "$out/run.log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then
  cat "$out/run.log" >&2
  echo "reset test: vvp exited with $rc" >&2
  exit 1
fi

fail=0
for name in reset_checks reset_value_errors reset_unknown_bits; do
  v=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$out/run.log" | tail -n 1)
  if [ -z "$v" ]; then
    echo "reset test: no '$name = N' line in $out/run.log" >&2
    fail=1
    continue
  fi
  eval "$name=$v"
done
if [ $fail -ne 0 ]; then
  cat "$out/run.log" >&2
  exit 1
fi
grep '^reset test:' "$out/run.log"
if [ "$reset_checks" -lt 20 ]; then
  echo "reset test: only $reset_checks check points ran" >&2
  fail=1
fi
echo "reset_checks = $reset_checks"
echo "reset_value_errors = $reset_value_errors"
echo "reset_unknown_bits = $reset_unknown_bits"
[ "$reset_value_errors" -eq 0 ] || fail=1
[ "$reset_unknown_bits" -eq 0 ] || fail=1
exit $fail
