# CI: one bench run a core, and what each step costs

**Seen.** .ci/run gave `signoff run` one job more than the machine's cores (`-j $(( $(nproc) + 1 ))`),
so that the fast corner's loop bench would not wait for a free slot; with the loop bench's block runs
beside its transistor pass, more ngspice processes than cores ran at once. CI's clean-clone run of
commit 58866e9 took 5579 s on 8 cores (the README), over the aim of 45 minutes, and the aim of 200
core-minutes in all (so that a 2-core machine still finishes within CI's 120 minutes) could not be
checked: CI printed each bench run's wall time from its folder's file times, and no CPU time at all.

**Cause.** A run's CPU time grows when more runs than cores share the machine, and its wall time
with it (a bench's `minutes` is wall time); signoff records no CPU time for a bench run, and the
deck benches print none (ngspice's `shell`, through which a deck could read its own process's times,
printed nothing in batch mode here).

**Fix (.ci/run, .ci/bench-times.sh).**
- `signoff run -j "$(nproc)"` on every configuration in signoff/ (the loop over signoff/*.toml
  skips the locked *.limits.toml files and fails when no configuration is left): one ngspice a
  core wherever a bench runs one at a time, as every deck bench does; the loop bench
  (benches/loop.sh) still runs its block runs beside its transistor pass.
- Each step after the install (signoff lock, make all, make test, each `signoff run`) runs under
  GNU time; at the end CI prints each step's wall time and core-minutes (user + system of the step
  and all its children), then the whole run's wall time and core-minutes from bash's `times` in the
  top shell (.ci/run and every child that has ended: every step runs in the foreground), the
  install included. If a step fails, the same lines are printed before CI exits with its status.
- bench-times.sh prints, beside each run folder's wall time, the CPU time that the folder's own
  logs hold (bench_core_min, the whole of a command bench that counts it, else char_core_min, its
  block runs), '-' where there is none, and the sums per bench (runs, wall time, and CPU time over
  the runs that hold it). The deck benches (vco, sspd, outbuf) hold none: their cost is in the
  `signoff run` step's line and in their notes.
- signoff/pending is still printed last.

**Run.** Dry checks only (the whole CI is not run here): `bash -n .ci/run`; the reporting part of
.ci/run (its lines up to the install) with two 3 s busy loops on an empty HOME and no stdin
(`HOME=/nonexistent bash ci_test.sh < /dev/null` in /tmp): 0.04 core-minutes for the timed step
and 0.09 for the whole; a failing timed step (exit 3) printed the cost and exited 3;
`bash .ci/bench-times.sh nossclk` on a fake build/signoff/nossclk in /tmp with vco, sspd, outbuf,
model and loop folders (the loop's command.log with bench_core_min, the model's blockruns.log with
char_core_min), and on a missing name (exit 1).
