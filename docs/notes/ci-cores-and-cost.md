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

**Later: what CI's clean-clone runs cost, and what has been cut (from the open list's row
ci_cost, where these figures stood alone).**
- CI's clean-clone run of commit 6181d15: the spec group of signoff/nossclk.toml 4622 s, its loop
  benches 66 / 62 / 81 core-minutes (typ / slow / fast), the model benches 20 / 19 / 22; the
  landing's CI of that tree passed in 6363 s.
- CI's clean-clone run of commit ee7d517 (one job more than the cores, the gate as
  docs/notes/ci-one-ngspice-a-core.md leaves it): .ci/run took 5200 s and 500.11 core-minutes; the
  spec group of signoff/nossclk.toml 4211 s, its faults 834 s; the loop benches 208.7
  core-minutes, the model benches and the filter fault's 111.3 over six runs. That run
  simulated the schematic (signoff/nossclk.toml had no layout key then); the cost of a CI run on
  the extraction, which signoff/nossclk.toml simulates from commit 14f2e8e on, is not measured.
- Cut so far (schematic, development runs on a loaded machine): the vco bench runs only the bands
  the rows read, 7.2 to 11.8 core-minutes a corner against 20.4 to 26.2 at the same load (aim 6;
  docs/notes/vco-bench-measured-bands.md); the outbuf bench about 0.1 core-minute a sample, a
  third of before (docs/notes/outbuf-bench-cost.md); the block runs' divstart, pfd and lockwin
  decks shorter, char_core_min 20.5 / 19.4 / 23.1 to 19.2 / 18.7 / 21.3 (kss with fewer warm-up
  cycles or a coarser step, and tau with free steps, moved the figures and were not kept:
  docs/notes/char-cost-cut.md); the drawn cell's extraction with its parallel fingers merged
  (`make extract`): on Magic's own, finger by finger (219 MOS instances against 57), the
  whole-loop deck ran 1.26 times and an sspd run twice as long as on the schematic, and KLU found
  no operating point in most block runs (docs/notes/layout-extracted-loop-cost.md,
  docs/notes/layout-extracted-klu-operating-point.md); merged, an sspd run costs what it did on
  the schematic (docs/notes/layout-extracted-fingers-merged.md, with what is known of KLU there).
- Not cut: the sspd bench, 1.8 to 3.6 core-minutes a mismatch sample (aim 0.6; every shorter
  slide, warm-up or pass-1 step tried moved the zero by a large share of 0.1 ps,
  docs/notes/sspd-bench-cost.md), and at fast a second slide for each sample whose first slide
  holds no zero (docs/notes/sspd-slide-placed.md); the model's block runs, 16 to 21 core-minutes a
  corner (aim 5), run by the model bench, the loop bench and the filter fault (a store shared
  between the model and loop benches saved about 56 core-minutes a run and was not kept, as each
  bench run starts from nothing; cheaper block runs moved the model's bandwidth:
  docs/notes/loop-cost.md); the loop's lock pass, 66 cycles after the enable, about 45 to 60
  core-minutes a corner (aim 20; a 40-cycle pass from a 5 ps start did not settle, tail_err_ps
  4.80 at typ with tail_drift_ps -0.75, 5.12 at slow with -0.57: docs/notes/loop-cost.md).
- CI still runs more ngspice processes than cores while the long benches run: about 13 at most
  on 8 cores, 16 before the model bench's second block run at a time waited at
  benches/ngspice_gate.sh; with nproc - 1 jobs and every run through the gate (a clean-clone run
  of commit 280712b, stopped after 46 minutes) the count stayed at 8 but reached 9 in 19 of 241
  samples, and the fast loop bench started 15 minutes late, so that its lock pass would have ended
  about 11 minutes later (docs/notes/ci-one-ngspice-a-core.md).

**Later: within the aims.** CI's clean-clone run of commit 575c2ff took 2542 s and 237.38
core-minutes on 8 cores (the spec group 1693 s, the faults 775 s, the drawn cell's configuration
beside them 431 s), with at most 8 ngspice processes (0 of 247 samples over). The benches are those
of commit 9cd783c's run (6001 s, 578.03 core-minutes) but for the block runs' kss at the trimmed
code and the dead-zone deck's placement; the machine is faster a core: the model benches' block runs
took 9.0 / 8.2 / 10.8 core-minutes (typ / slow / fast), where commit 9cd783c's run gave 20.9 and
21.3 at typ and slow (docs/notes/char-kss-trimmed-code.md), and the loop benches 22.4 / 22.3 / 28.7
core-minutes, where the loop's lock pass alone took about 45 to 60 a corner before. So the aims
hold on this machine with 158 s and 12.6 core-minutes to spare; a machine half as fast a core would
miss them again, as the run of commit 9cd783c did. The open row ci_cost is removed.

**Later: over the aims again.** CI's clean-clone run of commit 8a0e796 took 2777 s and 257.36
core-minutes on 8 cores (signoff/nossclk.toml 2681 s and 247.37 core-minutes: the spec group 1763 s,
the faults about 918 s; signoff/sspd_cp.toml beside it 507 s and 8.40), with at most 8 ngspice
processes (0 of 268 samples over): 77 s and 7.4 core-minutes over the aims of 45 minutes and 250
core-minutes. Against the run of commit 575c2ff (2542 s, 237.38): the model benches' block runs took
11.0 / 10.8 / 13.6 core-minutes at typ / slow / fast against 9.0 / 8.2 / 10.8, from the kss runs at
the acquisition code (docs/notes/char-kss-trimmed-code.md, its section on that code: four sweeps at
code 14 beside two at the trimmed code, and the sweeps run again about missed zeros), and the
phase-margin fault, which runs the model bench, as much again; the loop benches were as before
(22.8 / 22.3 / 28.8 core-minutes). An earlier run of the same session's tree, commit 27218d8, with a
redesigned lock comparator, took its loop's lock passes 24 to 31 % more CPU and was stopped
(docs/notes/lockcmp-window.md). No cut was made after this run: the open row ci_cost is back.
The cheapest cuts left: the kss sweeps run again about a missed zero (two to four a corner, each
about 35 s of CPU) placed on the zero of the sweep before, which the acquisition code's sweeps
already do in part.

**Later: on a slower machine.** CI's clean-clone run of commit eab6e49 took 6238 s and 578.45
core-minutes on 8 cores (signoff/nossclk.toml 6096 s and 558.97: the spec group 4084 s, the faults
2011 s; signoff/sspd_cp.toml beside it 1027 s and 16.96), with at most 8 ngspice processes (0 of 608
samples over). It is within CI's 120 minutes by 16 minutes, and far over the aims. Every bench took
about twice the CPU of the run of commit 8a0e796. The model benches' block runs took 21.6 / 21.6 /
27.9 core-minutes at typ / slow / fast against 11.0 / 10.8 / 13.6, and the loop benches 50.2 /
51.3 / 67.7 against 22.8 / 22.3 / 28.8. At typ and fast the loop's lock pass did not change between
the two commits. The trimmed code's kss, now read from standing runs in place of sweeps and their
runs again, cost about as much as before (docs/notes/char-kss-standing-phase.md). So the machine is
about twice as slow a core, as for commit 9cd783c's run (6001 s, 578.03). No cut was made; the cuts
named above are still the cheapest.
