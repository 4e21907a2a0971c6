# benches/ngspice_gate.sh: one ngspice process a core, machine-wide (sourced by benches/lib.sh and
# benches/loop.sh, never run by itself).
#
#   ngspice_gated CMD...   runs CMD, whose one ngspice run it starts (ngspice itself, or
#                          /usr/bin/time ngspice ...), once the machine runs fewer ngspice
#                          processes than it has cores (nproc), and returns CMD's exit status
#
# Why: signoff runs its bench runs side by side (-j), and the project's command benches start
# ngspice runs of their own beside one another: the model bench's block runs two at a time, the loop
# bench's block runs beside its transistor pass. Counted together they took the machine past one
# ngspice a core (a load of 16 on 8 cores in CI), where every run gets a fraction of a core and
# the longest chain, the fast corner's loop bench, ends last. Every ngspice that the project's
# benches start waits here until a core is free, counted with signoff's own deck runs (every
# process named ngspice on the machine, by pgrep).
#
# No deadlock: .ci/run gives signoff at most nproc bench runs at once in all, so a bench that runs
# no ngspice of its own at the moment it asks leaves its core free, and the count is below nproc;
# only the runs a bench adds beside its own wait, and each wait ends when another run ends. The
# wait has no time-out (its end comes from the runs, not from a clock); the bench's own `minutes`
# in signoff/nossclk.toml still bounds the whole bench.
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
