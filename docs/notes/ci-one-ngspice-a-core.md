# CI ran up to twice as many ngspice processes as cores

**Seen.** In a clean-clone run of `.ci/run` on commit 6181d15 (8 cores, an empty HOME; run folder
build/signoff/nossclk of that clone), `signoff run -j 9 signoff/nossclk.toml` started its nine
long runs together (the folders' times: vco, model and loop at each corner, all at 21:57:09), and
beside them ran signoff/sspd_cp.toml with one job. The model benches ran their block runs two at a
time and each loop bench its block runs beside its transistor pass: up to 16 ngspice processes on
8 cores while the vco and model benches ran. The loop's lock passes took 2862 / 2675 / 3599 core-s
(typ / slow / fast, lock_core_s), and the fast one's bench ended the spec group after 4622 s of
wall time. From 22:47, when the last sspd and outbuf samples had ended, until 23:14, only the three
lock passes ran, on 3 of the 8 cores.

**Cause.** Each bench run started its own parallel ngspice runs without regard to the others, so
the machine ran more ngspice processes than cores, and the longest chain, the fast corner's lock
pass, got about half a core for most of its run, while its CPU time grew with the load as well (the
note "The block characterisation's cost a corner": 36 s quiet against 41 to 52 s loaded, for one
deck, docs/notes/char-budget.md). One more job than cores (-j 9) was given so that the fast loop bench, the ninth long run in
signoff's order, would not wait for a slot.

**Fix.**
- benches/ngspice_gate.sh: every ngspice run that the project's benches start (lib_run in
  benches/lib.sh, the passes of benches/loop.sh) goes through `ngspice_gated`, which waits while
  the machine runs as many processes named ngspice as it has cores (pgrep, counted with signoff's
  own deck runs), under one lock held until the new run is counted, so that two benches that wait
  at once do not both take the last core.
- .ci/run gives signoff/nossclk.toml nproc - 1 jobs, and signoff/sspd_cp.toml its one beside it:
  at most nproc bench runs in all. A bench that runs nothing at the moment it asks therefore always
  finds its core free, and only the runs that a bench adds beside its own wait (the model bench's
  second block run, the loop bench's block runs beside its pass). The fast corner's loop bench now
  starts when the second of the first seven runs has ended.
- The gate counts the machine's cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset: GNU nproc
  honours them, and signoff sets OMP_NUM_THREADS=1 for the tools it runs, so inside a bench plain
  nproc printed 1. The first development run of the loop bench with the gate (typ, on a machine
  running four other ngspice runs) waited at its lock pass for that reason, until it was stopped.
- CI installs procps (pgrep) and util-linux (flock) and checks that both are there.
- tests/gate/run_tests.sh (in `make test`): stand-in runs under a stand-in core count: six runs on
  2 and on 3 cores never exceed that count and do run side by side (on 3 also with
  OMP_NUM_THREADS=1 set, under a stand-in nproc that honours it as GNU nproc does), a run through /usr/bin/time is
  counted as its child, a run's exit status comes back, and a garbled core count fails and starts
  nothing.

**Run.** `make test` (the gate's cases), and a real run of one trivial deck through lib_run. The
whole CI with the gate is the next clean-clone run of .ci/run; its bench times and core-minutes
show what the change moved, and until then nothing is claimed for them.
