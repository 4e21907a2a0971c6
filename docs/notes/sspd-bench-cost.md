# sspd bench: where its 3.2 to 3.7 core-minutes a sample went

**Seen.** One run of the sspd bench (row static_phase_error, 10 samples at each of typ, slow and
fast in CI) took 193 to 222 s of wall time, one run at a time (schematic, `signoff sim
signoff/nossclk.toml sspd --corner C --samples 0` and `--samples 2`, run folders
build/dev/bc/sspd_C_nom0 and sspd_C_s2, tree of 55539a0). `rusage all` after each pass of the same
deck at typ (build/dev/bc/exp/A, ngspice on the run folder's deck) gave:
- every time point at the 2 ps maximum step (2498 in pass 1, 34600 in pass 2, none rejected): the
  truncation estimate never asks for less, so the cost is the simulated time over 2 ps, at about
  5.5 ms a point (3 Newton iterations; device load is 90 % of it, the matrix 5 %);
- pass 1 (1.4 Tref, only to find the reference buffer's second edge) 19 s, of which 3.4 s is its
  operating point; pass 2's own operating point 3.4 s more;
- pass 2 ran 21.3 reference cycles: 3 warm-up, the 10-cycle slide that the row reads, and 8.3 for
  the pump's error current at out = 0.2 V and 1.0 V (i_err_lo_ua, i_err_hi_ua) and a spare 1.3
  cycles after the last edge it measures.

**Cause.** The cost is the simulated time: 38 % of it went to cycles that no row reads (the
error-current tail and the spare end), the rest to the slide and its warm-up, which the row needs
at the 2 ps step.

**What was tried, at typ without mismatch** (baseline +1.22568 ps):
- `.options klu` and a .save of the 13 vectors the control section reads: +1.22575 ps, 7 % faster
  (build/dev/bc/exp/A). In the signoff runs of the shortened deck with klu (build/dev/bc/new_sspd_*)
  the operating point then failed at fast samples 1 and 2 (dynamic and true gmin stepping and
  source stepping all failed, singular matrices at n.xdut.xp.xo6.nsg13_lv_pmos#NOI and xdut.xp.xup;
  the sparse solver's dynamic gmin stepping converges there), and the slow nominal zero moved from
  +4.07362 to +4.07816 ps. Dropped; the .save stays.
- A 4 ps maximum step in pass 2: +1.35903 ps (+0.133 ps, 0.2 ps on the window's ends), 133 s.
  Dropped: at typ sample 1 (-3.121 ps, 0.121 ps past the limit) a tenth of the margin is 0.012 ps.
- Pass 1 at an 8 ps step: the buffer's edge came 0.91 ps late (4.063175 against 4.062261 ns),
  which shifts the whole slide: the zero moved by 0.021 ps and i_err_lo_ua from -0.90 to -0.49.
  Dropped; pass 1 keeps the 2 ps step.
- `.options gminsteps=0` (the operating point goes from the direct try to source stepping, where
  it ended before after the gmin steps failed): 3 s less for each operating point, but the zero
  moved by 0.0026 ps (build/dev/bc/exp/F, with klu, against exp/A). Dropped.
- The cycles after the slide (build/dev/bc/exp/D, every cycle printed): the charge still moves by
  1.9 fC from the first to the second cycle at 0.2 V and by 3.4 fC from the settling cycle to the
  measured one at 1.0 V, so those figures are readings of a transient, and a shorter tail would
  change them; it was not shortened.

**Fix** (benches/sspd.sp, benches/sspd_post.sh). The .save; pass 1 ends 1.25 Tref after the
sine starts (the edge it looks for is at 1.09 to 1.15 Tref); the run ends 0.3 ns after the edge that
closes its last measured cycle; and the cycles at out = 0.2 V and 1.0 V run only with the deck's
parameter tail = 1 (`signoff sim signoff/nossclk.toml sspd --corner typ --samples 0 --at tail=1`),
so CI's runs (tail = 0) stop after the slide and print no i_err figures. Nothing after the slide
reaches back into it, so the slide's figures do not depend on tail. The deck writes sspd_mode.txt
(tail 0 or 1) and the post script asks for sspd_out.txt only with tail 1.

**Before and after**, same corners and seeds, one run at a time on a machine that ran other
simulations beside these (schematic; before: the folders above; after: build/dev/bc/n2_sspd_C_nom0
and n2_sspd_C_s2, same commands, on this fix). Every figure of the slide, and the charge and phase
error of every slide cycle in sspd_cycles.txt, is the same to the last printed digit:

| run | phase_err_ps before | after | wall s before | after |
|---|---|---|---|---|
| typ nominal | +1.22568424 | +1.22568424 | 222 | 94 |
| typ sample 1 | -3.12097769 | -3.12097769 | 221 | 103 |
| typ sample 2 | -0.878181154 | -0.878181154 | 215 | 101 |
| slow nominal | +4.07362379 | +4.07362379 | 217 | 101 |
| slow sample 1 | -1.46302292 | -1.46302292 | 193 | 104 |
| slow sample 2 | +0.0711724304 | +0.0711724304 | 208 | 90 |
| fast nominal | -5.75858065 | -5.75858065 | 207 | 134 |
| fast sample 1 | no zero | no zero | 200 | 120 |
| fast sample 2 | no zero | no zero | 219 | 140 |

At fast samples 1 and 2 the slide's charge stays positive down to its last cycle (-6.60 and -6.84
ps), so `nossclk_meas zero` finds no zero and the post script exits 2, before and after alike; the
zero lies beyond the slide's end (the row would read "not measured" there). The other slide figures
(kss_ua_per_rad, gm_us, held_slope_mv_per_ps, sp_cm_v, pulse_ps, window_lo_ps, window_hi_ps,
sspd_power_mw) are the same too. With tail = 1 at typ (build/dev/bc/n2_sspd_typ_tail1, `--at
tail=1`): phase_err_ps +1.22568424, i_err_lo_ua -0.896509 and i_err_hi_ua -20.5137, the
baseline's to the last digit, in 170 s.

**Cost.** 90 to 140 s a run against 193 to 222 s: CI's 30 samples go from about 106 to about 55
core-minutes (the means of the nine runs, 211 and 110 s). The aim of under 1 core-minute a
sample is not reached: the slide and its warm-up are 13 reference cycles at 2 ps, about 21 500
time points, and pass 1 another 2200. A shorter bench would
need a coarser step or a shorter slide, and both move the zero (above; a slower slide and more
warm-up cycles moved it by 0.9 ps, docs/notes/sspd-bench-real-blocks.md).

**Run.** `signoff sim signoff/nossclk.toml sspd --corner typ --samples 2 -j 1 --out
build/dev/sspd-typ` (and slow, fast; `--samples 0` for the nominal run; `--at tail=1` for the
error currents).

**Later: the aim of 0.6 core-minutes a sample, not reached.** CI's 30 runs of this bench (row
static_phase_error) were aimed at 0.6 core-minutes each. On today's cell (pump output mirrors at
5 units, schematic), `signoff sim signoff/nossclk.toml sspd --corner typ --samples 0 --out
build/dev/sspd-typ-nom-base` read phase_err_ps = +0.0468263 ps in 216.7 s of CPU on this machine
beside 6 to 8 other ngspice runs. A copy of that run's deck with `rusage` after each pass (ngspice
on the run folder's files, in /tmp; not kept) gave the same figure and: pass 1, 2258 time points
and 16.8 s; pass 2, 23716 points (3 warm-up and 10 slide cycles), 71479 Newton iterations (3.0 a
point), 164 s; about 7 ms a point at this load (5.5 at the lighter load above). 36 s would need a
fifth of the points, or points a fifth as dear. Tried on copies of the same deck, at typ without
mismatch:
- pass 1 at an 8 ps step: +0.0935669 ps (+0.047), about 7 % less CPU;
- pass 1 at 4 ps with `.options gminsteps=0` (source stepping for both operating points):
  +0.0507544 ps (+0.004), about 5 %; but source stepping alone failed on the vco bench's operating
  point at slow ("Transient op failed, timestep too small"), so it is no choice for 30 runs;
- two warm-up cycles (nwarm = 2): -0.0153373 ps (-0.062), 1600 points (7 %) fewer;
- stopping the slide once the zero is passed saves nothing for the zeros at -2 to -7 ps (most
  samples at typ and fast: the open list's figures), which lie at its end.
None was kept: each moves the figure by a large share of the 0.1 ps allowed for a few per cent of
the cost. What would reach 0.6: fewer cycles (the zero depends on the slide's rate and on the
start's residue, above and docs/notes/sspd-bench-real-blocks.md), a coarser step (+0.133 ps at
4 ps, above), or fewer kit devices (the bias block, reference buffer, pulser and lock comparator
are about three quarters of the 271 instances, and the bench keeps them real).
