# benches/ngspice_gate.sh: a run that a bench adds beside one of its own waits for a free core
# (sourced by benches/lib.sh, never run by itself).
#
#   ngspice_gated CMD...   runs CMD, whose one ngspice run it starts (ngspice itself, or
#                          /usr/bin/time ngspice ...), once the machine runs fewer ngspice
#                          processes than it has cores (nproc), and returns CMD's exit status
#
# Why: signoff runs its bench runs side by side (-j), and the project's command benches start
# ngspice runs of their own beside one another. Counted together they took the machine past one
# ngspice a core (a load of 16 on 8 cores in CI). lib_run_all (benches/lib.sh) starts the first of
# a bench's runs at a time at once and each one beside it through this gate (LIB_GATED=1): so the
# model bench's second block run waits where the machine is full. The loop bench's lock pass and its
# block runs (one at a time) do not wait: the fast corner's lock pass is CI's longest chain. The
# count is every process named ngspice on the machine (pgrep), signoff's own deck runs among them.
# CI gives signoff one job more than the cores, so the machine still runs more ngspice processes
# than cores while the long benches run (open row ci_cost; docs/notes/ci-one-ngspice-a-core.md).
#
# No deadlock: only runs that a bench adds beside one of its own running ones wait, so every bench
# keeps one run going, and each wait ends when a run ends. The wait has no time-out (its end comes
# from the runs, not from a clock); the bench's own `minutes` in signoff/nossclk.toml still bounds
# the whole bench.
# The wait and the start happen under one lock ($TMPDIR/nossclk-ngspice.lock), held until the new
# ngspice is counted (or CMD has ended), so that two benches that wait at once cannot both start
# on the last free core.

# NGSPICE_GATE_PROC (default ngspice) is the process name counted; the gate's tests
# (tests/gate/run_tests.sh) set it to a stand-in of their own, so that the machine's real runs do not
# enter their count. Benches never set it.
NGSPICE_GATE_PROC=${NGSPICE_GATE_PROC:-ngspice}

ngspice_count() { # the number of processes named $NGSPICE_GATE_PROC on the machine
  local n
  n=$(pgrep -c -x "$NGSPICE_GATE_PROC") || true   # (pgrep exits 1 when none runs, and prints 0)
  [[ "$n" =~ ^[0-9]+$ ]] || { echo "ngspice_gated: pgrep gave '$n' (is procps installed?)" >&2; return 2; }
  echo "$n"
}

ngspice_child() { # PID: whether PID is, or has a child, named $NGSPICE_GATE_PROC
  [ "$(cat "/proc/$1/comm" 2>/dev/null)" = "$NGSPICE_GATE_PROC" ] || pgrep -x "$NGSPICE_GATE_PROC" -P "$1" >/dev/null
}

ngspice_gated() {
  local lock="${TMPDIR:-/tmp}/nossclk-ngspice.lock" cores n fd pid rc=0
  # (GNU nproc honours OMP_NUM_THREADS, which signoff sets to 1 for its tools: the cores are the
  # machine's, so nproc runs without it)
  cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc) && [[ "$cores" =~ ^[0-9]+$ ]] && [ "$cores" -ge 1 ] \
    || { echo "ngspice_gated: nproc failed" >&2; return 2; }
  command -v flock >/dev/null || { echo "ngspice_gated: flock (util-linux) is missing" >&2; return 2; }
  exec {fd}>>"$lock" || { echo "ngspice_gated: cannot open $lock" >&2; return 2; }
  flock "$fd" || { echo "ngspice_gated: flock on $lock failed" >&2; return 2; }
  while n=$(ngspice_count) && [ "$n" -ge "$cores" ]; do sleep 2; done
  [[ "$n" =~ ^[0-9]+$ ]] || { flock -u "$fd"; return 2; }
  "$@" {fd}>&- &
  pid=$!
  # hold the lock until the new run is counted (it is CMD or CMD's child), or CMD has ended
  while kill -0 "$pid" 2>/dev/null && ! ngspice_child "$pid"; do sleep 0.05; done
  flock -u "$fd"
  exec {fd}>&-
  wait "$pid" || rc=$?
  return $rc
}
