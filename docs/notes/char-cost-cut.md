# The block runs' cost: what was cut, and what would not cut

Seen: the model's block runs (benches/blockruns.sh, decks in benches/char/) cost 18 to 21
core-minutes a corner (char_core_min) in CI's clean-clone run of commit 6181d15 (the model bench,
on a machine loaded with about 16 runs on 8 cores), and they run again in the loop bench and in
the filter fault's runs. At typ the runs' CPU seconds were:
kss 120 to 138 each (four runs, 45 % of the total), tune about 50 each (four runs), isf 127,
divstart 119, pfd 86, tau 80, lockwin 16, the rest 24 (1174 s, 19.56 core-minutes). The aim is at most 5 core-minutes a corner.

Cause: CPU is time points times devices, and every run that carries a tank signal steps at 1.8 to
3 ps throughout (the step is the deck's tmax: no run here steps by its truncation error alone).
Some runs went on after their figure was made: the divider chain ran 46 ns after its en at every
corner, where the chain runs within 16 ns (fast) to 34 ns (slow) and needs two reference periods
more; the dead-zone sweep walked 5 ps a cycle over 28 cycles to 120 ps past Tref/2, where the
dead zones lie 37 to 92 ps past it.

Fix (benches/blockruns.sh, benches/char/divstart.sp; each lever measured alone at typ on the tree
of commit 096c69a, schematic, against build/dev/b0_typ, whose params.txt and model figures are
those of CI's run of 6181d15 to every digit; the slow figures are from the runs of all of them
together, below; 'rows' are the run's time points, which do not grow with the machine's load as
CPU seconds do):

| lever | run | rows before -> after | what moved | kept |
|---|---|---|---|---|
| the divider chain pauses after counts of time points (ngspice 'stop after N', about every half Tref from 12 ns after en) and ends once the last three fb_clk edges are Tref apart | divstart | typ 15682 -> 9664, slow 15682 -> 13730 | nothing: div_start_s the same to every digit at typ and slow | yes |
| dead-zone sweep of 10 ps a cycle over 15 cycles (to 130 ps past Tref/2) | pfd | typ 6154 -> 3528, slow 5906 -> 3383 | typ: fll_dz_lag_s -0.20 %, fll_dz_lead_s -0.27 % (-3.4 and -4.5 ps); slow +0.15 %, -0.01 % | yes |
| lock window at 20 ps steps | lockwin | typ 7162 -> 3889, slow 6981 -> 3691 | nothing: the same decision in all 20 cycles, lock_window_s the same | yes |
| kss with three cycles of warm-up instead of four | kss x 4 | 19402 -> 18336 each | typ: kss -0.25 .. +0.57 %, ioff up to +0.87 %, lock_window_s +0.62 %, sampler_v_per_rad -0.61 %, bw_mhz +0.02 %; slow: kss -0.7 .. -1.9 %, ioff +1.8 .. +22 % (mean zeros -0.03 to -0.11 ps), lock_window_s +1.9 %, sampler_v_per_rad -1.8 %, bw_mhz -1.03 %, tail_err_ps -2.6 % | no |

The three kept, together, keep the figures: against CI's run of commit 6181d15 (the same code but for these changes),
params.txt moved in fll_dz_lag_s and fll_dz_lead_s only (typ -0.20 % and -0.27 %, slow +0.15 %
and -0.01 %, fast -0.19 % and +0.01 %), and of the model bench's figures only lock_us (and lock_best_us at slow) moved (typ
14.9305 -> 14.8153 us, -0.77 %; slow 17.0342 -> 17.0217, -0.07 %; fast 12.8062 -> 12.7932,
-0.10 %; lock_best_us at slow 15.453 -> 15.428): bw_mhz, pm_deg, jitter_ps and every other figure
the same to every digit at all three corners. Time points at fast: divstart 15682 -> 8142, pfd
6402 -> 3675, lockwin 7413 -> 4047.

char_core_min, before (the script of commit 096c69a) -> after:

| corner | before | after | how the two were run |
|---|---|---|---|
| typ | 20.505 | 19.243 | side by side (01:37 to 02:00 UTC, a load of 5 to 7); after's four kss runs are the before run's (the same decks) |
| slow | 19.372 | 18.680 | apart: after 01:38 to 02:00 (load 5 to 7) with before's kss runs, before 01:59 to 02:20 (load 8 to 9.6) |
| fast | 23.105 | 21.250 | side by side (02:00 to 02:29, a load of 8 to 9.4), both whole runs |

That is 1.3, 0.7 and 1.9 core-minutes a corner (6, 4 and 8 %); on CI's load (pfd 86 s, divstart
119 to 135 s, lockwin 16 s at typ) the time points cut come to about 45 s (divstart, typ), 15 s
(slow) and 65 s (fast), 37 s (pfd) and 7 s (lockwin) a corner.

Found on the way: blockruns.sh run again with LIB_REUSE=1 on a folder of an earlier run took a
fit.txt left there for a measured band (bands 6 and 7 at typ) as measured, so it neither reused
nor reran that band's tune run and read the old fit (a changed tune deck would have kept its old
curve); the params.txt of build/dev/v/f_typ and f_slow carry that old fit, the same numbers, and
call bands 6 and 7 (slow: 1) derived in their comment. The script now takes a band's fit only when
the band was measured in the run (build/dev/v/chk2_typ: the same params.txt as f_typ, the comment
right).

Tried, not kept (typ, same base, each alone):
- kss with two cycles of warm-up (rows 17269): kss -1.5 % at 0.3 V and -1.1 % at 0.7 V, ioff
  +5.4 % at 0.3 V (mean zero -1.19 -> -1.27 ps), lock_window_s +2.2 %, sampler_v_per_rad -2.2 %,
  bw_mhz -0.63 %: the first cycles after the operating point still carry charges of their own.
- kss at 4 ps steps (rows 14556): every zero +0.08 to +0.12 ps (ioff -3.9 to -8.4 %), kss +1.8 %
  at 0.9 V, tail_err_ps +6.1 %, step_tail_err_ps +7.9 %.
- kss with fewer sweep cycles: not run. The sweep already misses the detector's zero at slow
  (0.9 V) and fast (0.3 V) on the schematic, and five phases instead of seven gave kss 12 % lower
  (model/PARAMS.md, kss). An earlier cheaper set, mostly kss in one run at the lock point, moved
  bw_mhz by -6 % at typ and -15 % at fast (docs/notes/loop-cost.md); it was not repeated.
- divider chain at 4 ps steps (rows 11766): the chain 21.013 -> 20.916 ns, div_start_s -0.12 %;
  lock_us +0.34 % alone, but +2.3 % with the dead-zone change (the two runs' keys put into CI's
  typ params.txt by hand; lock_us below).
- divider chain paused at instants ('stop when time = T', a breakpoint each): the run stopped with
  'timestep too small' at the second pause (14.6 ns; a schedule from 17 ns had run through).
  'stop after N' sets no breakpoint, and its waveform matched the uninterrupted run's edges to
  9 digits (4 ps steps).
- tau with its steps left to the truncation error (tmax 40 ps instead of 10 ps; rows 11188 -> 3754):
  tau +0.1 to +3.3 %. With trtol = 1 as well: rows 6679, tau within 0.31 %, the held common mode
  0.2486 -> 0.2455 V, and 74.9 s of CPU against 39.9 s for tmax 40 ps alone, run side by side
  (the 10 ps deck: 54.4 s in build/dev/b0_typ, on a lighter load).
- tune: not changed. ctl_lock_v moves 4 mV for each MHz a curve moves (244 MHz/V at typ), so 1 %
  of it is 1.1 MHz, against the 20 MHz that a 1.5-period ramp moved band 6 by
  (docs/notes/char-budget.md); the lock point also feeds the isf and kss decks.

lock_us jumps with small changes of its inputs: on the params.txt of CI's typ run, fll_dz_lag_s
and fll_dz_lead_s both moved by -2, -1, -0.5, +0.5, +1, +2 ps gave lock_us 15.24, 14.93, 14.93,
14.92, 15.17, 15.17 us, and div_start_s moved by -100, -50, -20, +20, +50, +100 ps gave 14.97,
15.54, 14.87, 15.54, 15.61, 14.88 us (14.93 unmoved): up to 4.5 % for 50 ps of div_start_s
(0.06 %). Its 1 % is a bound on which of its steps a change lands, not on its size.

Still open: the aim of 5 core-minutes. What is left is kss (four runs of 17 reference periods at
3 ps, about 45 % of the total), tune (three or four runs of the top's load at 1.8 ps), isf and tau
(16 codes of two pulses each at 10 ps); none of them has a cut found here that keeps its figures.

Run (schematic, the tree of this change; build/dev/ is the worktree's): after, `LIB_JOBS=1 signoff
sim signoff/nossclk.toml model --corner typ --out build/dev/fin_new_typ`, the same with `--corner
slow --out build/dev/fin_new_slow` (both with kss at three cycles of warm-up, then blockruns.sh run
again on copies of those runs with the kss runs of the before folder, LIB_REUSE=1: build/dev/v/f_typ
and build/dev/v/f_slow, no run made) and `--corner fast --out build/dev/fin2_new_fast`; before,
`LIB_JOBS=1 signoff sim signoff/nossclk.toml blocks --corner C --out build/dev/fin_base_C` from an
export of commit 096c69a. The model figures of f_typ and f_slow are from build/model/nossclk_model
run and step on their params.txt, as benches/model.sh runs them (on CI's typ params.txt, and on
fin2_new_fast's, that gives benches/model.sh's printed figures to every digit); the model bench's
own runs at typ and slow exited 1 after writing params.txt: the script had been edited while they
ran, and bash read its last line from the edited file (the call and the exit are one line now). The
levers alone: blockruns.sh on copies of build/dev/b0_typ (`signoff sim signoff/nossclk.toml blocks
--corner typ --out build/dev/b0_typ`) with LIB_REUSE=1, one change each (build/dev/v/kA_typ,
kB_typ, kC_typ, dC_typ, pD_typ, lW_typ); the tau and divstart variants as ngspice -b on copies of
those run decks (build/dev/tx/).
