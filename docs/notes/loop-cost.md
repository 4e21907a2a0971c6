# The whole-loop bench cost 70 core-minutes a corner

**Seen.** In CI's clean-clone run (8 cores, every bench at once) the loop bench took about 85
minutes at the fast corner, about 70 core-minutes a corner, and CI as a whole 110 of its 120
minutes. It simulated about 300 ns a corner: three preset passes (21.6, 21.6 and 60 ns) and a
lock pass of 50 ns of start-up plus 60 reference cycles.

**Cause.** Measured on 20 ns and 15 ns passes of the loop deck at typ (a copy of the loop deck edited by hand, not kept in the tree,
ngspice `rusage all`, one thread, the machine shared with other runs):
- The step is pinned at the 2 ps maximum (7515 accepted points in 15 ns, no rejected ones), the
  50 steps an oscillator cycle that frequency needs; about 3.5 Newton iterations a point.
- 88 % of the time is the devices' load (`Transient load time` 80.6 of 92.2 s); factor and solve
  are 7 %. So the cost goes with the number of devices times the simulated time.
- `.options klu`: the first preset pass ran 1.4 times faster with the same waveform to 1 uV.
- Taking fll_cp (84 devices) and lockcmp (78) out cut a 20 ns pass from 212 to 157 core-s.
- At about 8 core-s a simulated ns with every block, 20 core-minutes hold about 150 ns.

**Fix.**
- benches/loop.sp: KLU (transient only).
- fll_cp 84 -> 28 devices (docs/notes/fll_cp-redesign.md), lockcmp 78 -> 46 transistors
  (docs/notes/lockcmp-redesign.md).
- benches/loop.sh: the detector is enabled 3.5 reference periods after the reference starts
  (about 13 ns at typ, from 50 ns); the lock pass runs 40 cycles after the enable (the
  specification's "about 40 reference cycles"), from a 10 ps start: 18 cycles to settle with the
  helper on, the helper shut-off (fll_en, then div_en 8 cycles later), and the tail of the last 10
  cycles with both off: about 139 ns at typ. The preset in benches/loop_presets.txt carries the
  reference's start delay as well as the bank code and control voltage, so that a run whose preset
  is current is one pass; a lock pass that finds its preset stale is its own probe and runs once
  more, and probes (about 16 ns each) run only when the preset has no delay or lies a band off.
  The bench then prints the preset line to commit.
- Measured with 16 cycles of settling and 2 + 2 after the shut-off (134 to 138 ns), the lock pass
  alone took 1022 core-s at typ and 1402 at fast (7.6 and 10.2 core-s a simulated ns, the machine
  shared by about ten runs): the fast corner costs a third more a ns, so 20 core-minutes there
  hold about 118 ns: the 40-cycle pass (about 139 to 143 ns) is over 20 core-minutes there.
- The bench prints the CPU time of its passes (probe_core_s, lock_core_s, bench_core_min).

**Run.** `signoff sim signoff/nossclk.toml loop --corner typ --out build/signoff/loop-typ`;
the figures bench_core_min and lock_core_s.

**Later.** The detector is now enabled 8.5 reference periods after the reference starts, after the
oscillator's start-up creep (the note "The transistor loop at typ: a start-up creep met at the
enable, and a weak detector slope"): the lock pass runs about 155 ns at typ. Its CPU time in the
runs of that note (build/dev/looptyp/R2_pm5_C, three runs at once): 1282 core-s at typ, 1207 at
slow, 1629 at fast (lock_core_s).

**Later still.** The bench runs the model's block runs of its corner beside the lock pass (for
loop.step_err_pct), and the lock pass runs 56 cycles after the enable (about 206 ns at typ), so
that the preset's error settles (docs/notes/loop-static-error.md, attempt 7). The block runs took
16 to 21 core-minutes a corner on a machine loaded with 9 to 14 runs (char_core_min), two
ngspice runs at a time; the lock pass's CPU time is printed as lock_core_s in each run.

**Later again.** The lock pass runs 66 cycles after the enable (about 238 ns at typ; the note "The
transistor loop at typ: a start-up creep met at the enable, and a weak detector slope", attempt 9):
lock_core_s 2738 at typ beside three to six other runs, against 2306 at 56 cycles alone on the
machine. To make room in CI, the bench's own block runs go one at a time (LIB_JOBS=1: 20 to 25
core-minutes, well inside the lock pass), and .ci/run gives signoff one job more than the machine
has cores, so that the fast corner's loop bench, the longest run, no longer waits for a slot
(CI's run of commit daaaa1e: it started 22.5 minutes after the others and ended the spec group at
89 minutes). The bench's time-out is 105 minutes.

**Tried, not kept (a development tree of commit ac9078e, schematic, on a machine loaded with 9 to
15 runs).**
- The lock pass at 40 cycles after the enable from a 5 ps start (START_PS 5, helper shut-off after
  10 cycles), with presets re-read for it: `signoff sim signoff/nossclk.toml loop --corner C`. It
  did not settle: tail_err_ps 4.80 at typ with tail_drift_ps -0.75, 5.12 at slow with -0.57
  (lock_core_s 1930 and 1845, over the aim of 1200 on that load), against 2.59 at typ with the
  66-cycle pass from 10 ps. The error from the smaller start still falls with the loop's time
  constant of about 20 cycles at typ, so the pass cannot be cut by the start error alone.
- Cheaper block runs (one ngspice run at a time; kss in one run at the lock point; the lock band
  measured and its neighbours derived; isf with 8 kicks; coarser steps where they moved nothing): the model bench took 506 / 502 / 611 s of user
  time at typ / slow / fast against 1117 / 1137 / 1220 s, and moved bw_mhz from 3.19 to 2.99 at typ
  and from 4.47 to 3.81 at fast, pm_deg by under 0.6 deg, jitter_ps by under 0.015 ps. Not taken
  into the tree: its loop runs did not settle (above), and the model's figures at the three corners
  were not compared with the transistor loop.
- The model's block runs made once a corner for both the model and the loop bench, through a store
  of finished runs keyed by the hash of every input (header, netlist, decks, measurement binary,
  ngspice and the kit's model files, the corner's settings), with flock so that the second bench
  waited for the first (branch h/blkcache, commits 85af9d9, d85ba81, 692dc11; not merged). At typ,
  three benches started together (`LIB_JOBS=1 signoff sim signoff/nossclk.toml blocks --corner typ`
  twice, then `model`, folders build/dev/bs_a, bs_b, bs_m of that branch) made the 18 runs once
  (char_core_min 15.87) and reused them at 0.01 and 0.015 core-minutes, with params.txt the same
  byte for byte and the model's figures those of CI's run of commit 4481f2f; it would save about 56
  core-minutes a CI run. Not taken into the tree: in this sign-off each bench run starts from
  nothing and shares no results with another, and the loop bench measures its own blocks, so a
  store that carries one bench's runs into another's is not used. The filter fault would not have
  gained either: its patched filter changes the netlist and so the key.
