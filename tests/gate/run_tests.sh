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

# 1. six runs asked for at once on 2 cores: never more than 2 at a time, all six run, and two do
# run side by side (a gate that held its lock for a whole run would run them one at a time)
export GATE_TEST_CORES=2 GATESIM_LOG="$W/starts.txt"
: > "$GATESIM_LOG"
pids=()
for i in 1 2 3 4 5 6; do ngspice_gated gatesim 0.6 & pids+=($!); done
st=0; for p in "${pids[@]}"; do wait "$p" || st=1; done
n=$(wc -l < "$GATESIM_LOG"); mx=$(sort -n "$GATESIM_LOG" | tail -1)
if [ "$st" = 0 ] && [ "$n" = 6 ] && [ "$mx" = 2 ]; then ok two_cores "6 runs, at most $mx at once"
else bad two_cores "status $st, $n runs, at most $mx at once (want 6 runs, 2 at once)"; fi

# 2. the same on 3 cores: 3 at once, never 4
export GATE_TEST_CORES=3
: > "$GATESIM_LOG"
pids=()
for i in 1 2 3 4 5 6; do ngspice_gated gatesim 0.6 & pids+=($!); done
st=0; for p in "${pids[@]}"; do wait "$p" || st=1; done
n=$(wc -l < "$GATESIM_LOG"); mx=$(sort -n "$GATESIM_LOG" | tail -1)
if [ "$st" = 0 ] && [ "$n" = 6 ] && [ "$mx" = 3 ]; then ok three_cores "6 runs, at most $mx at once"
else bad three_cores "status $st, $n runs, at most $mx at once (want 6 runs, 3 at once)"; fi

# 2b. inside signoff, which sets OMP_NUM_THREADS=1 for its tools, the cores are still the machine's
export GATE_TEST_CORES=3 OMP_NUM_THREADS=1
: > "$GATESIM_LOG"
pids=()
for i in 1 2 3 4 5 6; do ngspice_gated gatesim 0.6 & pids+=($!); done
st=0; for p in "${pids[@]}"; do wait "$p" || st=1; done
unset OMP_NUM_THREADS
n=$(wc -l < "$GATESIM_LOG"); mx=$(sort -n "$GATESIM_LOG" | tail -1)
if [ "$st" = 0 ] && [ "$n" = 6 ] && [ "$mx" = 3 ]; then ok omp_threads_set "6 runs, at most $mx at once with OMP_NUM_THREADS=1"
else bad omp_threads_set "status $st, $n runs, at most $mx at once with OMP_NUM_THREADS=1 (want 6 runs, 3 at once)"; fi

# 3. a run's own exit status comes back (a failed simulation must fail its bench)
export GATE_TEST_CORES=2
rc=0; ngspice_gated gatesim 0 7 || rc=$?
[ "$rc" = 7 ] && ok exit_status "7 returned" || bad exit_status "returned $rc, want 7"

# 4. a run started through /usr/bin/time, as the benches start ngspice, is counted as its child
: > "$GATESIM_LOG"
pids=()
for i in 1 2 3 4; do ngspice_gated /usr/bin/time -f "%U %S" -o "$W/time.$i" gatesim 0.6 & pids+=($!); done
st=0; for p in "${pids[@]}"; do wait "$p" || st=1; done
n=$(wc -l < "$GATESIM_LOG"); mx=$(sort -n "$GATESIM_LOG" | tail -1)
if [ "$st" = 0 ] && [ "$n" = 4 ] && [ "$mx" = 2 ]; then ok wrapped "4 runs through /usr/bin/time, at most $mx at once"
else bad wrapped "status $st, $n runs, at most $mx at once (want 4 runs, 2 at once)"; fi

# 5. a garbled core count fails, and starts nothing
export GATE_TEST_CORES=x
: > "$GATESIM_LOG"
rc=0; ngspice_gated gatesim 0 2>/dev/null || rc=$?
if [ "$rc" != 0 ] && [ ! -s "$GATESIM_LOG" ]; then ok garbled_cores "exit $rc, nothing run"
else bad garbled_cores "exit $rc, $(wc -l < "$GATESIM_LOG") runs"; fi

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
