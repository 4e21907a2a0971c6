# The transistor loop at typ: a start-up creep met at the enable, and a weak detector slope

**Seen.** CI's clean-clone run of commit 0c44660 (`signoff run signoff/nossclk.toml`, loop bench at
the trimmed code 7, presets current: preset_df_mhz 0.0004, start_err_ps 10.02, one lock pass)
read tail_err_ps = 15.34 at typ, 6.99 at slow; the same bench at code 8 (now the default) read
13.70 at typ, 6.16 at slow and 1.20 at fast. At typ the error rose from its 10 ps start to 14.0 ps
at the 23rd cycle after the enable and fell only to 12.9 ps by the 40th, through the helper's
shut-off. The loop bench on the tree of commit 7123217, code 8, had read 1.99 ps (typ), 3.06 (slow)
and 2.95 (fast) (the note "The transistor loop at the slow corner settles too slowly for its 40
cycles").

**Cause** (schematic, typ unless said; the runs are listed under Attempts).
1. *A start-up creep met at the enable.* In the lock pass of attempt 1 the oscillator's frequency
   per reference period, less kvco times the period's mean ctl (so at a fixed control voltage),
   fell from +0.07 MHz (4.9 ns) to -1.32 MHz (24 ns) against the target, with a time constant of
   about 5 ns, and then stayed within 0.2 MHz of -1.2 MHz to the end of the run (136 ns), through
   the helper's and the dividers' shut-off. The bench read its preset frequency over the 2 Tref
   before the enable (6.1 to 12.5 ns), inside that fall, and enabled the detector at 12.5 ns: the
   loop met about -1.2 MHz as a step after the enable. A step of frequency is absorbed by the
   filter's integrating capacitor (R C1 = 11.9 kohm x 20 pF, about 240 ns), and until it is the
   phase error must stay large enough to drive it: that was the rise to 14 ps and the slow return.
   The same creep is in open-loop runs of the oscillator and the cell with ctl held and the loop
   open (about -0.9 MHz from 7 to 17 ns), with the sampler of commit 7123217 as with the current
   one, and with or without the detector's pulses: the pump's pulses themselves do not move the
   tank (the enable changed the open-loop frequency by 0.003 MHz). At slow the creep is -1.07 MHz,
   flat from about 24 ns (a short copy of the lock deck). Nodes seen moving over 5 to 27 ns (a copy
   of the lock deck to 32 ns with them saved): the oscillator's rppd bias taps vb, vd and vg (+1.5
   to +2.0 mV, still moving at 27 ns), the sampler's switch-input bias vb (-17.6 mV) and switch
   input fsp (-51 mV, mean); the bias block's outputs within 0.6 mV. In the IP the oscillator runs
   through the whole acquisition (bank search, helper loop) before ss_en rises, so this creep is
   the bench's own start-up, 12.5 ns after the operating point.
2. *A weak detector slope near lock at typ.* The sampler and pump with a stiff tank stand-in
   (two antiphase sines at 32 fref behind 10 ohm, the loop's tank amplitude 0.754 V, ctl held at
   the lock's 0.445 V, the phase sliding 1 ps a cycle from +18 to -2 ps, charge into ctl over each
   reference period; a development deck built like the kss deck of the block runs, not kept):
   zero at +1.56 ps, but a slope of only 0.15 fC/ps within 5 ps of it (0.3 to 0.7 fC/ps from 7 to
   16 ps), the lowest of the three corners (slow, ctl 0.404 V: +2.54 ps and 0.31 fC/ps). The block
   runs' kss (model parameters, the tree of 0c44660) shows the same dip at 0.5 V (8.4 uA/rad,
   against 11.3 at 0.3 V and 12.2 at 0.7 V). With it the loop, started 10 ps off, came down with a
   time constant of over 100 ns at typ once the creep was out of the way (attempt 4).
3. *The sampler change of commit 59bb833 is not the cause.* With the sampler and sspd_cp of commit
   7123217 in the current tree the loop read 4.08 ps (attempt 2): its trajectory fell from 11 ps,
   but on the stiff stand-in that sampler's zero lies near -4 ps (more charge by 1.2 to 1.5 fC at
   every phase), so the loop was passing through the tail on its way to about -4 ps, and its spur
   read -39.70 dBc, over the -40 dBc of ref_spur. The earlier 1.99 ps at 7123217 may have been such
   a passage too (its trajectory was not rerun here).
4. *The fast corner.* On the stiff stand-in at the fast corner's lock ctl (0.334 V, amplitude
   0.826 V) the charge per cycle is still +1.27 fC at -1.4 ps with the 3-unit pump (+2.37 fC with
   5 units): the zero lies beyond -5 ps, where the sspd bench's -5.2 ps at fast also points (the
   note "sampler and pump: the static phase error moves by about 5 ps over the corners"). The fast
   loop's 1.20 ps of the old bench was read while the creep pushed the error the other way.

**Fix.**
- benches/loop.sh: the enable at NEN = 8 (8.5 Tref after the reference starts, about 28.5 ns)
  instead of 3, after the creep has settled; fll_en still rises 2 Tref before it. The preset
  frequency is read over the 2 Tref before the enable as before, now on the settled oscillator.
  The lock pass is about 16 ns longer (about 155 ns at typ).
- benches/loop_presets.txt: each corner's control voltage and reference delay for the later
  enable, from short copies of the lock deck to 1.2 Tref after it (the bench's own correction
  step, computed once outside the bench), then the bench's own preset lines.
- circuits/pump.spice: XDN/XDNC and XUP/XUPC 5 units instead of 3 (25 uA out of each 40 uA
  branch): on the stiff stand-in the slope near the zero is 0.33 fC/ps at typ (from 0.15) and the
  zero +0.61 ps (from +1.56); at slow +1.59 ps and 0.56 fC/ps (from +2.54 ps). At fast the extra
  gain moves the charge further positive (the fast corner's zero is the cell's open problem).

**Attempts** (each a loop bench run unless said; every run folder under build/dev/looptyp/).
1. Current tree (0c44660's circuits, code 8), typ: tail_err_ps 13.70, spur -41.02 dBc, power
   13.75 mW, 0 helper pulses, no slip; the error peaked at 13.99 ps at cycle 23 and read 12.87 at
   cycle 40 (A_base_typ).
2. The sampler and sspd_cp of commit 7123217 in the current tree, typ, its preset set from a short
   copy of the lock deck (P1_Bshort: 4.16 MHz fast and 3.4 ps off with the current preset):
   tail_err_ps 4.08, spur -39.70 dBc (over the limit), still falling 0.18 ps a cycle at the end
   (B2_oldsampler_typ, run on a copy of the tree outside the worktree; not kept).
3. Diagnosis, not loop bench runs: copies of the lock deck with more nodes saved (D1_diag to 58 ns,
   D2_nodes to 32 ns), open-loop runs of the oscillator, coil, first divider, output buffer and the
   cell with ctl held, enable on and off (E1_en_cur, E0_en_cur, E1B_en_old), the stiff stand-in
   (S1 current, S2 the 7123217 sampler, S3 pump 5 units, S4 pump 4 units at typ; S5 current and S6
   5 units at slow; S8 current, S9 4 units, S7 5 units at fast), the pump's dummy node and DC
   offset against ctl (DC). Development decks, not kept in the tree.
4. The enable at NEN = 8, current circuits, typ: tail_err_ps 5.41, spur -40.64 dBc; the error sat
   at 9.7 to 9.8 ps for 5 cycles and then fell about 0.18 ps a cycle, 4.28 ps at cycle 40: no
   step any more, but the slow approach of cause 2 (R1_nen8_typ).
5. The enable at NEN = 8 and the pump at 5 units, typ, slow and fast (R2_pm5_typ, R2_pm5_slow,
   R2_pm5_fast; the tree as committed, one lock pass each, every printed preset line equal to
   benches/loop_presets.txt):

| corner | tail_err_ps | tail_mean_ps | last instant | start_err_ps | preset_df_mhz | spur_dbc | power_mw | fll_pulses | cycle_slips | lock_core_s |
|---|---|---|---|---|---|---|---|---|---|---|
| typ  | 1.27 | +1.24 | +1.27 ps | 9.69 | +0.115  | -41.25 | 13.74 | 0 | 0 | 1282 |
| slow | 3.36 | +2.92 | +3.36 ps | 9.77 | -0.005  | -42.32 | 12.06 | 0 | 0 | 1207 |
| fast | 4.70 | -4.44 | -4.37 ps | 9.92 | +0.0003 | -42.56 | 15.78 | 0 | 0 | 1629 |

   typ fell without overshoot from 9.69 ps to 1.22 ps at cycle 33 and held 1.22 to 1.27 ps:
   lock_typ met. slow fell to 2.00 ps at cycle 25 and then rose about 0.1 ps a cycle to 3.36 ps:
   its frequency at a fixed ctl was still falling after the enable (-0.20 MHz at cycle 9, -0.50
   MHz at cycle 27: the slow corner's creep has a slower part that 8.5 Tref does not wait out),
   and ctl, which had overshot from 403.7 to 412.6 mV, came back to 404.1 mV. fast overshot from
   9.92 ps to -8.23 ps at cycle 17 and settled at -4.37 ps: the cell's static error at fast
   (cause 4), now shown by the bench. lock_corners is missed at slow and fast.

6. The trim re-fitted for the 5-unit pump (the model bench on that tree read bandwidth 6.90 /
   7.59 / 6.69 MHz at code 8, over the row's 5 MHz, docs/notes/logic-trim-fast-margin.md), so the
   loop bench runs at the trimmed codes 0 (typ, slow) and 1 (fast), from the preset's new ptrim
   column (build/dev/final/loop_C in a worktree of commit fb1197c): typ 5.56 ps, slow 5.55 ps.
   Neither error overshoots; each falls from 9.7 ps with a time constant of about 40 ns and levels
   off, typ near 5.2 ps and slow at 5.30 ps by the 40th cycle: a static error, not a slow
   settling. At code 8 (pulse 297 ps at typ) the same loop held +1.25 ps; at code 0 (162 ps) it
   holds about +5 ps, so most of the error is a charge per cycle that does not scale with the
   pulse width (the cell's switch kicks and the pump's offset), divided by a gain that does. The
   model's step at code 0 on the same block runs ends at +5.85 ps (typ) and +5.32 ps (slow).
   Spur -40.57 dBc at typ, -41.89 at slow; 0 helper pulses; 13.74 mW at typ.
   lock_typ is missed at code 0; meeting it at code 8 would take the bandwidth over its limit.

7. The filter at half its impedance (circuits/lpf.spice: 6 kohm, 40 pF, 3 pF), so that the same
   bandwidth needs about twice the pulse; the trim re-fitted (codes 8 / 7 / 12: the model reads
   3.60 / 3.74 / 3.80 MHz), the loop bench at those codes with its block runs and the model's step
   (tree of commit f8e567f, 40 cycles; `signoff sim signoff/nossclk.toml loop --corner C -j 3 --out
   build/dev/loop_C` in a worktree, on a machine loaded with 10 to 14 runs):

| corner | code | tail_err_ps | tail_mean_ps | last instant | spur_dbc | power_mw | step_err_pct |
|---|---|---|---|---|---|---|---|
| typ  | 8  | 3.53 | +3.11 | +2.83 ps, still falling 0.07 ps a cycle | -40.87 | 13.74 | 61.1 |
| slow | 7  | 4.27 | +3.94 | +3.79 ps, still falling | -42.16 | 12.06 | 46.9 |
| fast | 12 | 5.44 | -5.03 | -4.71 ps, rising back from -6.15 ps | -42.75 | 15.78 | 84.3 |

   typ and slow fall without overshoot and are still falling at the 40th cycle: at typ the fall
   decays with a time constant of about 12 cycles toward about +2.1 ps (a fit to the last 10
   instants), so the error left after 40 cycles is mostly settling, no longer the static error of
   attempt 6 (+5.2 ps at code 0). The bench's 40 cycles do not reach the settled error that the
   specification's whole-loop run asks for; the bench now runs 56 (attempt 8). slow would settle
   near +3.5 ps, over the row; fast overshoots and comes back toward about -4.5 ps, the cell's own
   error at fast (docs/notes/sspd-fast-corner-split.md). The model's step (kss from a sweep in one
   direction) settled 3.2 ps above the transistors at typ; its kss method is changed (the note
   "The detector's zero moves with the direction and rate of the kss sweep").

8. The bench at 56 cycles after the enable (tail_drift_ps printed), kss read from a sweep up and
   back down, the trim re-fitted on those block runs (codes 7 / 6 / 7: fast's detector gain is
   about twice the one-way figure), typ (tree of commit 4d5ed79, `signoff sim
   signoff/nossclk.toml loop --corner typ -j 3 --out build/dev/loop3_typ` in a worktree, alone on
   the machine after its block runs): tail_err_ps 3.04, tail_mean_ps +2.83, tail_drift_ps -0.53,
   spur -40.94 dBc, power 13.73 mW, 0 helper pulses, no slip, lock_core_s 2306; step_err_pct 28.2
   (step_offset_ps -1.79). The error falls without overshoot from 10.1 ps and is still falling at
   the 56th cycle: lock_typ is missed by 0.04 ps. slow and fast were not run at their new codes
   before CI.

9. The bench at 66 cycles after the enable (benches/loop.sh NCYC), the rest as attempt 8, typ (tree
   of commit b45e012 with that count, `signoff sim signoff/nossclk.toml loop --corner typ -j 3
   --out build/dev/loop66_typ` in a worktree, beside three to six other runs): tail_err_ps 2.59,
   tail_mean_ps +2.42, tail_drift_ps -0.41, spur -41.04 dBc, power 13.74 mW, 0 helper pulses, no
   slip, lock_core_s 2738; step_err_pct 33.4. lock_typ is met. Why 66: fits of s + A exp(-k/tau)
   to the last 31 instants of CI's 56-cycle runs of commit daaaa1e (least squares over tau) gave
   s = +2.04 ps, A = 10.1 ps, tau = 19.8 cycles at typ (rms residue 0.016 ps); +3.82 ps, tau 8.5 at
   slow; -3.62 ps at fast, settled. At typ that left about 1 ps of the fall at the 56-cycle tail's
   first instant and leaves about 0.6 ps at 66; the fit predicted 2.64 ps for tail_err_ps at 66
   cycles, and the run read 2.59. slow and fast are settled at 56 cycles, so the count does not
   move them: lock_corners stays missed there by the cell's own error (+3.8 and -3.6 to -4.1 ps).

**Still open.** The static error at the trimmed code (attempt 6): the charge per cycle that
does not scale with the pulse width is to be made smaller in the cell, or the pump's current
lower with a wider pulse at the same bandwidth, so that the error falls under 3 ps with the
bandwidth inside its row. The fast corner's static error (cause 4, about -4.4 ps in the loop), the cell's
own; the slow corner's slower creep and its zero near +3 ps in the loop (against +1.6 ps on the
stiff stand-in); the pump's small-signal
slope dip near ctl 0.45 to 0.5 V at typ (its dummy node is held within 8 mV of ctl at DC, but
not while the held error is tens of mV: 0.54 to 0.58 V against ctl 0.445 V in the lock pass of
attempt 1, where the followers cannot carry the pump's UP - DN current); the model's block figures
(kss, ioff, the sspd bench's figures) move with the pump's change and were not rerun.

**Run.** `signoff sim signoff/nossclk.toml loop --corner typ --out build/dev/looptyp/R2_pm5_typ`
(lock_traj.txt and command.log in its spec/loop/typ folder); the same at --corner slow and fast.
