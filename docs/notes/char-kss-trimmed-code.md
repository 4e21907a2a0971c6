# Block runs: kss measured at the code the loop runs at after its trim, not at code 8

**Seen.** The kss runs of benches/blockruns.sh (benches/char/kss.sp) held the pulser at code 8
(Vt3 high, Vt0..Vt2 low, fixed in the deck), and the model scaled the charge to every other code by
the pulse width: charge per cycle = (kss theta + ioff) tau(code). The loop runs at code 8 nowhere:
the bank search, the helper loop and the capture run at PTRIM_ACQ (14), and after lock the trim sets
TRIM_CODE (7) or one lower (6) where the search's final band is at or below TRIM_BAND (reset 2).
Part of the pump's charge does not scale with the width (docs/notes/loop-static-error.md, attempt
6), so the gain at the codes the loop figures are read at (bw_mhz, pm_deg, jitter_ps, tail_err_ps:
at the trimmed point) was a scaled one, never measured (open row kss_trimmed_code). kss was also
divided by the kss runs' own mean pulse, which read 0.6 to 1.3 % under tau(8) of the tau run that
the model multiplies it by (CI's clean-clone run of commit 9cd783c, model bench, extracted: 295.0 /
413.5 / 213.6 ps against 297.3 / 418.8 / 214.9 ps at typ / slow / fast), so the model's charge was
not the measured one even at code 8.

**Cause.** The deck's code was typed in, and the table's divisor was the runs' pulse, not the
width the model takes.

**Fix.** benches/char/kss.sp takes the code as parameters kb0..kb3 (each bit a source behind
1 kohm, as in tau.sp). benches/blockruns.sh picks it (KCODE) once stage 1 has found the lock band:
in the full set, the code the logic's trim sets for that band, from benches/trim_code.sh, which
reads TRIM_CODE (rtl/nossclk_trim.sv) and TRIM_BAND_INIT (rtl/nossclk_regs.sv) from their one
declaration each, checks that the trim's rule line and trim_band's reset read as the script
assumes and that no module placement overrides either parameter, and stops otherwise (tests:
tests/trim_code/run_tests.sh, in `make test`: known answers on the tree's RTL, a moved TRIM_CODE or
TRIM_BAND_INIT moving the answer, and a garbled, repeated or missing declaration, an override, a
changed rule or reset, a missing file and a bad band failing). Read rather than typed a second
time with a check: a check would need the same parse, and the script would then hold a copy to
keep in step by hand. In the loop set the code is BLOCKRUNS_PTRIM (the preset's, at which the
model's step runs). The charge window KQW and the stand-in's phase steps take tau(KCODE); kss and
ioff are divided by tau(KCODE) of the tau run, and the runs' own pulse must lie within 3 % of it
(half the smallest step between neighbouring codes), so a deck at another code stops the script;
the held difference after the pulse is read only where the pulse has ended. params.txt and
params_step.txt carry `kss_code N`; model/params.cpp requires it (a file without it is refused,
naming the key and saying that a file from before it measured at code 8), checks 0..15 and that
its tau is given. The model does not use the code otherwise: kss stays a current, exact at
kss_code and scaled by tau(code)/tau(kss_code) elsewhere (model/PARAMS.md, kss), and `nossclk_model
run` says in a comment whether the trimmed code is kss_code. The acquisition (lock_us, at code 14)
takes the scaled gain. The recorded test inputs in tests/cases/model/ gained `kss_code 8` (the
copies params_{typ,slow,fast}.txt and params_est_{slow,fast}.txt, each measured or estimated at code
8, by a line added with a comment where the copy names the code; params_hand_*.txt from
handmade.sh; params_example.txt).

**Runs.** Development runs of this script on copies of CI's recorded model-bench folders of commit
9cd783c (typ and slow: build/ksscode/typ, build/ksscode/slow, copied from that run's
build/signoff/nossclk/spec/model/CORNER/ with its header.spice and cells.spice, the decks' include
paths pointed at the copies, the kssN_first folders taken out), `LIB_REUSE=1 LIB_JOBS=1 bash
benches/blockruns.sh` with SIGNOFF_* as signoff sets them (typ: vdd 1.2, vcc 1.5, 27 C, fref
312.5 MHz; slow: 1.14, 1.425, 125 C, 318.75 MHz). Only the kss runs and pfd ran again (pfd.sp has
changed since that commit; its new deck ran on the recorded netlist, whose pfd_dz is that of
commit 9cd783c); every other run was kept. Then `build/model/nossclk_model run` on each params.txt.
All figures are **model** on **extracted** block runs. The trim code: typ lock band 7 -> code 7,
slow band 1 -> code 6 (the model's own search ended in the same bands).

| typ | kss 0.7 V (uA/rad) | kd_ua_per_rad | bw_mhz | pm_deg | lock_us | jitter_ps | tail_err_ps |
|---|---|---|---|---|---|---|---|
| before: CI's run, code 8, over the runs' pulse | 22.49 | 1.980 | 3.376 | 59.72 | 13.52 | 0.2125 | 1.695 |
| code 8 over tau(8) (the recorded kss rescaled offline) | 22.31 | 1.964 | 3.351 | 59.70 | 13.55 | 0.2131 | 1.695 |
| after: code 7 over tau(7), the recorded dead zones | 21.80 | 1.934 | 3.302 | 59.65 | 13.89 | 0.2144 | 1.854 |
| after, with this run's pfd | 21.80 | 1.934 | 3.302 | 59.65 | 13.92 | 0.2144 | 1.854 |

| slow | kss 0.7 V (uA/rad) | kd_ua_per_rad | bw_mhz | pm_deg | lock_us | jitter_ps | tail_err_ps |
|---|---|---|---|---|---|---|---|
| before: CI's run, code 8, over the runs' pulse | 19.19 | 2.057 | 4.629 | 58.45 | 16.52 | 0.2273 | 3.330 |
| code 8 over tau(8) (offline) | 18.95 | 2.031 | 4.574 | 58.54 | 16.51 | 0.2282 | 3.330 |
| after: code 6 over tau(6), the recorded dead zones | 19.63 | 2.099 | 4.716 | 58.30 | 15.75 | 0.2259 | 3.753 |
| after, with this run's pfd | 19.63 | 2.099 | 4.716 | 58.30 | 16.34 | 0.2259 | 3.753 |

The model on the recorded params.txt (with `kss_code 8` added) gives CI's model_run.txt to every
digit at both corners, so the rows differ by their params only. At the lock point the mean current
at the trimmed code lies -1.5 % (typ, code 7) and +3.3 % (slow, code 6) from code 8's over the same
divisor (kd 1.934 against 1.964, 2.099 against 2.031): small between these codes, and of either
sign (at typ the shorter pulse carries less current per unit width; the row's 1.3 times at code 0
was the schematic's and is not checked here). Against the model before, the trimmed gain was 2.4 %
high at typ and 2.0 % low at slow, the bandwidth 2.2 % high and 1.9 % low. The detector's zero moved
with the code (at 0.7 V: +1.67 -> +1.83 ps at typ, +3.38 -> +3.78 ps at slow), and tail_err_ps with
it. lock_us, at code 14 and scaled, moved +2.7 % at typ and -4.6 % at slow by the kss alone (its
resolution is about 4.5 %: docs/notes/char-cost-kss-bracket.md); the pfd run moved it +0.2 % and
+3.7 % more. The step of model.sh (phase:5ps, 60 cycles, at the model's own lock point): tail_err_ps
1.279 -> 1.477 at typ, 3.047 -> 3.544 at slow. lock_window_s 11.45 -> 11.64 ps at typ, 13.36 -> 13.41
ps at slow; sampler_v_per_rad 0.1387 -> 0.1278 and 0.1050 -> 0.1034.

Cost (char_core_min, the kept runs' CPU counted): typ 20.86 -> 22.68, slow 21.34 -> 20.95. The kss
runs: typ 9.9 -> 11.6 core-minutes (at code 7 all four sweeps about 0 ps missed their zero and ran
again, two at code 8: at 0.5 and 0.7 V the charge sweeping up now crosses zero between the sweep's
last two cycles, +6.73 and +9.78 ps, where a zero counts as missed; at code 8 it crossed below
+6.73 ps), slow 10.7 -> 10.1 (three ran again both times); pfd 48 -> 58 s at typ, 36 -> 47 s at
slow. The runs made here: 12.5 core-minutes at typ, 10.9 at slow, one
ngspice at a time on a machine shared with other long runs.

Offline, the loop bench's own comparison (row model_agreement) on CI's recorded loop folder at typ
(spec/loop/typ: the loop set's params_step.txt with its kss lines at 0.7 and 0.9 V replaced by the
code-7 lines above, same netlist; `nossclk_model step ... --ptrim 7 --cycles 59 --fll-off 17
--div-off 25` and `nossclk_meas step` as benches/loop.sh runs them, which give the recorded 27.16 %
on the unchanged file): step_err_pct 27.16 -> 29.67 %, step_offset_ps -0.57 -> -0.38. The lower
gain makes the model's step slower, and the loop's own gain was already 1.8 times the block runs'
there (docs/notes/model-agreement-attempts.md, attempt 3): this fix does not mend that row.

Not run: fast (its lock band 14 gives code 7), the loop bench and a signoff run of the fixed tree;
the figures of CI's next run replace these.

## The acquisition code: a second table, measured at PTRIM_ACQ

**Seen.** After the fix above the acquisition (bank search, helper loop and capture, at PTRIM_ACQ =
14 until the trim: lock_us, row cold_lock) still took kss measured at the trimmed code and scaled
by the width. Development copies of the model-bench folders of CI's clean-clone run of commit
575c2ff, the kss sweeps run again at code 14 (benches/blockruns.sh with its code forced to 14, the
other runs kept, LIB_REUSE=1), and `build/model/nossclk_model run` on the params.txt that wrote
(kss measured at 14, scaled to the trimmed code): lock_us 13.92 -> 16.61 us at typ (+19 %), 16.34 ->
14.45 us at slow (-12 %), 13.00 -> 12.40 us at fast (-4.6 %), far over a tenth of the row's margin.
Model on extracted block runs. The measured current at code 14 lay -18 to +17 % from the trimmed
code's at 0.3 to 0.9 V (typ 0.3 V -12 %, 0.5 V +15 %; fast 0.3 V -18 %, 0.5 V +17 %).

**Cause.** One table, exact at one code; the pump's charge that does not scale with the width
(above) makes the scaled current wrong at the other code, and the cold start runs at it.

**Fix.** Two tables, each exact at its code.
- benches/trim_code.sh prints `acq_code A` too: PTRIM_ACQ, read from its one declaration in
  rtl/nossclk_ctrl.sv ("localparam logic [3:0] PTRIM_ACQ = 4'dN;"); it stops where that is missing,
  repeated or of another form, where another file gives PTRIM_ACQ a value, where a placement
  passes it anything but PTRIM_ACQ, or where nossclk_regs does not reset ptrim_ovr to it
  (tests/trim_code/run_tests.sh: 14 on the tree, 12 in a copy that moves it, and each fault).
- benches/blockruns.sh, full set: the trimmed code's table (kss, kss_code) at the two control
  voltages about the lock point only, and the acquisition code's (kss_acq, kss_acq_code) at 0.3,
  0.5, 0.7 and 0.9 V. The loop figures are read at the lock point, where linear interpolation
  takes only the two lines about it, so bw_mhz, pm_deg and tail_err_ps stay the same to the digit
  (below). The first sweeps (both codes at the two control voltages about the lock point) run
  about 0 ps; the acquisition code's other two run with the reruns, about 0 ps, or, where its sweep
  at the nearer of the two missed its zero about 0 ps, centred where that one runs again. A sweep
  run again now goes to kssNAME_again (the first run stays in kssNAME, so that LIB_REUSE=1 keeps
  both). sampler_v_per_rad comes from the trimmed code's sweeps (the jitter at the trimmed point);
  the lock window's held slope from the acquisition code's (the logic declares lock at it, lock_us),
  its comment giving the window through the trimmed code's slope too. The loop set is unchanged
  (its trimmed code's two sweeps; no acquisition table).
- The model (model/params.*): kss_acq_code and kss_acq lines, required by every command but `step`
  (a file without them is refused, naming the keys; lines without their code, a code without
  lines, kss_acq_code equal to kss_code or without its tau fail). At each pulse the pump takes the
  table of the pulser's code at that instant (Params::kss_table_code): kss at kss_code, kss_acq at
  kss_acq_code, and at any other code the nearer code's table (midway, kss_code's), its current
  over tau(code). `nossclk_model run` says in a comment which table lock_us (the pulser's code at
  lock) and the loop figures (the trimmed code) took, and whether measured or scaled.
  model/PARAMS.md, kss.
- The test inputs: the CI copies tests/cases/model/params_{typ,slow,fast}.txt (575c2ff) gained the
  code-14 lines of the development runs above, with a comment saying so; the hand-made files
  (handmade.sh), the estimates params_est_{slow,fast}.txt, params_typ_before_fold.txt and
  params_example.txt gained an acquisition table repeating their kss lines (no figure at code 14
  behind them; the gain the model scaled to code 14 before, so their known answers stand). Tests
  (model/tests): known answers from each table and for each code, the tables following their code
  keys when swapped, the event model's first pulse at codes 14 and 12 moving 2.5 times as far with
  the kss_acq lines 2.5 times larger and not with the kss lines so (codes 8, 7, 11 the other way
  round), the typ copy's two tables at its lock point by hand (2.31689e-5 A/rad at code 7,
  2.23633e-5 at code 14), and each missing or garbled line failing.

**Runs.** The changed script on copies of the folders above (build/dev/CORNER in this clone: the
runs of CI's model bench, CI's trimmed-code sweeps renamed kssN / kssN_again, the code-14 sweeps
of the development runs renamed kssacqN / kssacqN_again, each deck's title and include paths
pointed at the copy), `LIB_REUSE=1 bash benches/model.sh` with SIGNOFF_* as signoff sets them (typ:
vdd 1.2, vcc 1.5, 27 C, fref 312.5 MHz; slow: 1.14, 1.425, 125 C, 318.75 MHz; fast: 1.26, 1.575,
-40 C, 306.25 MHz): the whole script (it reused every run whose deck was unchanged: at typ and
slow all but slow's 0.3 and 0.9 V sweeps at code 14, at fast all but its 0.3 and 0.9 V ones,
centred on -7.52 and -7.12 ps), then the model bench's `run` and `step`. Model on extracted block
runs.

| corner | | lock_us | bw_mhz | pm_deg | jitter_ps | tail_err_ps | step tail_err_ps |
|---|---|---|---|---|---|---|---|
| typ | before (CI's run) | 13.9193 | 3.30227 | 59.653 | 0.212266 | 1.85395 | 1.47711 |
| typ | after | 16.6073 | 3.30227 | 59.653 | 0.212274 | 1.85395 | 1.47711 |
| slow | before (CI's run) | 16.344 | 4.71637 | 58.2965 | 0.225099 | 3.75346 | 3.54394 |
| slow | after | 14.4491 | 4.71637 | 58.2965 | 0.225106 | 3.75346 | 3.54394 |
| fast | before (CI's run) | 13.0021 | 3.61147 | 58.9874 | 0.187434 | 5.18364 | 7.34448 |
| fast | after | 12.4013 | 3.61147 | 58.9874 | 0.187434 | 5.18364 | 7.34448 |

bw_mhz, pm_deg and both tail errors are the same to every digit: the kss lines about the lock point
are CI's own runs. jitter_ps moves in its fifth digit: sampler_v_per_rad from the trimmed code's
two control voltages instead of four (0.12777 -> 0.12603 V/rad at typ, 0.10344 -> 0.10286 at slow,
0.20137 -> 0.20143 at fast), its share of the jitter being small. lock_us is the development runs'
to every digit (the code-14 table gave it alone; the lock window from the code-14 sweeps, 11.64 ->
11.62 ps at typ, 13.41 -> 13.56 at slow, 8.01 -> 8.11 at fast, did not move it). The worst corner
of cold_lock moves from slow (16.34 us) to typ (16.61 us), within its 20 us.

CPU of the kss runs (the cpu files; the code-14 sweeps of the development runs ran on a machine
loaded by other runs: 42 to 53 s against 34 to 40 s for CI's): typ 286.5 s in 8 runs -> 345.1 s in 9,
slow 244.0 s in 7 -> 328.7 s in 9, fast 312.6 s in 8 -> 409.9 s in 10; all the runs of the folders
9.04 -> 10.01, 8.20 -> 9.61 and 10.79 -> 12.42 core-minutes. At CI's own mean of a sweep (35.8 /
34.9 / 39.1 s) the extra runs cost 0.6 / 1.2 / 1.3 core-minutes, 3.1 in all. The reruns: at typ
the code-14 sweep at 0.3 V (about 0 ps), at slow the one at 0.9 V; at fast the two centred on the
reruns' centres of 0.5 and 0.7 V held their zeros (about 0 ps every code-14 sweep there missed its
zero in the development runs, which would be two runs more). Where one of the two sweeps away from the lock point runs again, the bench waits
for one sweep more (typ, slow).

Attempt (not kept): every acquisition sweep away from the lock point centred on the zero its
neighbour read, whether or not that neighbour missed: at typ the 0.3 V one still ran again (centred
on -0.12 ps), and at slow both ran again (0.3 V, centred on +1.80 ps, holds its zero about 0 ps),
two runs more than the rule kept; at fast it is the same rule.

The loop set (BLOCKRUNS_SET=loop) on a copy of CI's loop folder at typ (its block runs, renamed
so, LIB_REUSE=1, BANK 7, PTRIM 7): every run reused and every key line of params_step.txt the
same as CI's.

Not run: a signoff run of the fixed tree (the figures of CI's next run replace these); slow and
fast of the loop set.
