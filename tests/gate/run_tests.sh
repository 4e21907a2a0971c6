#!/usr/bin/env bash
# Tests of benches/ngspice_gate.sh (ngspice_gated: one ngspice a core, machine-wide). They run
# stand-ins, never ngspice: a script named gatesim (tests/cases/gate/gatesim) that records how many
# gatesim processes run when it starts, then sleeps a moment so that runs overlap, and a stand-in
# nproc that prints the cores named by GATE_TEST_CORES. The counted name is gatesim
# (NGSPICE_GATE_PROC), so the machine's real ngspice runs do not enter the count.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
CASES="$ROOT/tests/cases/gate"
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
mkdir -p "$W/bin"
cp "$CASES/gatesim" "$W/bin/gatesim"; chmod +x "$W/bin/gatesim"
# (like GNU nproc, the stand-in honours OMP_NUM_THREADS)
printf '#!/bin/sh\nif [ -n "$OMP_NUM_THREADS" ]; then echo "$OMP_NUM_THREADS"; else echo "$GATE_TEST_CORES"; fi\n' > "$W/bin/nproc"; chmod +x "$W/bin/nproc"
export PATH="$W/bin:$PATH" NGSPICE_GATE_PROC=gatesim TMPDIR="$W"
# shellcheck source=benches/ngspice_gate.sh
source "$ROOT/benches/ngspice_gate.sh"
pass=0 fail=0
ok() { echo "case $1: pass${2:+ ($2)}"; pass=$((pass + 1)); }
bad() { echo "case $1: FAIL ($2)"; fail=$((fail + 1)); }

# concurrent NAME CORES N WANT CMD...: N runs of CMD asked for at once on CORES cores must all run,
# never more than WANT at a time, and WANT side by side (a gate that held its lock for a whole run
# would run them one at a time)
concurrent() {
  local name=$1 n=$3 want=$4 i st=0 got mx p
  export GATE_TEST_CORES=$2
  shift 4
  : > "$GATESIM_LOG"
  pids=()
  for ((i = 1; i <= n; i++)); do ngspice_gated "${@//@I@/$i}" & pids+=($!); done
  for p in "${pids[@]}"; do wait "$p" || st=1; done
  got=$(wc -l < "$GATESIM_LOG"); mx=$(sort -n "$GATESIM_LOG" | tail -1)
  if [ "$st" = 0 ] && [ "$got" = "$n" ] && [ "$mx" = "$want" ]; then ok "$name" "$n runs, at most $mx at once"
  else bad "$name" "status $st, $got runs, at most $mx at once (want $n runs, $want at once)"; fi
}
export GATESIM_LOG="$W/starts.txt"

# 1. six runs on 2 cores, and on 3
concurrent two_cores 2 6 2 gatesim 0.6
concurrent three_cores 3 6 3 gatesim 0.6

# 2. inside signoff, which sets OMP_NUM_THREADS=1 for its tools, the cores are still the machine's
export OMP_NUM_THREADS=1
concurrent omp_threads_set 3 6 3 gatesim 0.6
unset OMP_NUM_THREADS

# 3. a run's own exit status comes back (a failed simulation must fail its bench)
export GATE_TEST_CORES=2
rc=0; ngspice_gated gatesim 0 7 || rc=$?
[ "$rc" = 7 ] && ok exit_status "7 returned" || bad exit_status "returned $rc, want 7"

# 4. a run started through /usr/bin/time, as the benches start ngspice, is counted as its child
concurrent wrapped 2 4 2 /usr/bin/time -f "%U %S" -o "$W/time.@I@" gatesim 0.6

# 5. a garbled core count fails, and starts nothing
export GATE_TEST_CORES=x
: > "$GATESIM_LOG"
rc=0; ngspice_gated gatesim 0 2>/dev/null || rc=$?
if [ "$rc" != 0 ] && [ ! -s "$GATESIM_LOG" ]; then ok garbled_cores "exit $rc, nothing run"
else bad garbled_cores "exit $rc, $(wc -l < "$GATESIM_LOG") runs"; fi

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
