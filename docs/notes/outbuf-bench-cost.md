# outbuf bench: 40 ns of transient for a duty cycle that settles in 4 ns

**Seen.** The outbuf bench (rows duty_cycle and duty_cycle_stretch, 10 samples at each of typ,
slow and fast in CI) ran a 40 ns transient at a 1 ps maximum step and took its figures from the
last 20 ns: 64 to 83 s of wall time a run, one run at a time (schematic, `signoff sim
signoff/nossclk.toml outbuf --corner C --samples 0` and `--samples 2`, run folders
build/dev/bc/outbuf_C_nom0 and outbuf_C_s2, tree of 55539a0). Every time point sat at the 1 ps
maximum step: the cost is the length of the run. The same deck writing v(op), v(on) over all 40 ns
(typ sample 1 and slow sample 1, seeds 1) gave, from `nossclk_meas duty --from --to` in 2 ns
windows: 50.028 % over 1-3 ns, 50.070 over 2-4, 50.0775 over 3-5, then a creep from 50.0784 (4-6
ns) to 50.0736 (35-37 ns) at typ; 50.174 over 2-4 ns, then 50.1904 (4-6) to 50.1867 (35-37) at
slow. The differential swing creeps down by 2.8 to 0.6 mV every 2 ns to the end (1348 mV over 2-4
ns, 1324 over 38-40 at typ) and the common mode rises by 6 mV over the same span: the tails' gate filter (XRf, XCf: about 20 ns)
is still settling at 40 ns, so the 20-40 ns window was no settled state either.

**Cause.** The run was four times longer than the duty cycle needs; nothing else in the deck was
costly (operating point, .ac and the control section under 1 s).

**Fix** (benches/outbuf.sp). tstop = 12 ns, and every figure from the last twin = 6 ns (60
periods, about 58 whole ones in the duty); the step stays at 1 ps; .save holds only the vectors
the control section reads. Before and after, same corners and seeds (schematic; before: the
folders above; after: build/dev/bc/new_outbuf_C_nom0 and new_outbuf_C_s2, same commands):

| run | duty % before | after | change | wall s before | after |
|---|---|---|---|---|---|
| typ nominal | 50.00004 | 50.00023 | +0.0002 | 64 | 19 |
| typ sample 1 | 50.07299 | 50.07670 | +0.0037 | 75 | 23 |
| typ sample 2 | 50.00437 | 49.99322 | -0.0112 | 72 | 21 |
| slow nominal | 50.00004 | 50.00019 | +0.0001 | 75 | 19 |
| slow sample 1 | 50.18664 | 50.18969 | +0.0031 | 75 | 22 |
| slow sample 2 | 50.04492 | 50.03692 | -0.0080 | 81 | 19 |
| fast nominal | 50.00008 | 50.00033 | +0.0003 | 79 | 23 |
| fast sample 1 | 50.02281 | 50.02855 | +0.0057 | 79 | 20 |
| fast sample 2 | 49.97289 | 49.95949 | -0.0134 | 83 | 22 |

The largest change, 0.013 %, is under a tenth of the margin to 47 / 53 % (0.29 %) and to the
stretch's 49 / 51 % (0.09 %). The figures that the creep moves read off the 40 ns run's, all
runs alike: swing_mv +0.5 to +1.2 %, swing_se_mv +0.5 to +1.1 %, cm_v -2 to -5 mV, outbuf_power_mw
+0.7 to +1.3 %, cin_ls_ff -2.6 to +0.2 %, rise_ps and fall_ps -0.07 to -0.12 ps, delay_ps -0.05 ps at most; cin_ff
(.ac at the bias point) is unchanged. No row reads them.

**Cost.** 19 to 23 s a run, against 64 to 83 s: CI's 30 samples go from about 38 to about 11
core-minutes, on a machine that ran other simulations beside these.

**Run.** `signoff sim signoff/nossclk.toml outbuf --corner typ --samples 2 -j 1 --out
build/dev/outbuf-typ` (and slow, fast; `--samples 0` for the nominal run).

**Later: 8 ns at a 2 ps step.** The 12 ns run at a 1 ps maximum step still cost about 0.35
core-minutes a sample, 60 samples in CI with the fault tests/faults/outbuf_load_miswired.patch.
Now tstop = 8 ns, twin = 3 ns (30 periods, from 5 ns: the duty has settled by 4 ns) and a 2 ps
maximum step (50 steps a cycle at 10 GHz, as the other benches). Before (the 12 ns bench:
build/dev/ob-typ-base, ob-typ-s2-base, ob-sf-s2-base; slow and fast nominal from the table above)
and after (build/dev/ob-nom-new, ob-s2-new), schematic, `signoff sim signoff/nossclk.toml outbuf
--corner C --samples 0` and `--samples 2 -j 1`:

| run | duty % before | after | change |
|---|---|---|---|
| typ nominal | 50.00023 | 50.00025 | +0.0000 |
| typ sample 1 | 50.07670 | 50.07742 | +0.0007 |
| typ sample 2 | 49.99322 | 49.99045 | -0.0028 |
| slow nominal | 50.00019 | 49.99198 | -0.0082 |
| slow sample 1 | 50.18969 | 50.19155 | +0.0019 |
| slow sample 2 | 50.03692 | 50.02913 | -0.0078 |
| fast nominal | 50.00033 | 50.00014 | -0.0002 |
| fast sample 1 | 50.02855 | 50.02301 | -0.0055 |
| fast sample 2 | 49.95949 | 49.95965 | +0.0002 |

The largest change, 0.008 %, is a tenth of the margin to the stretch's 49 / 51 %. At slow nominal
(development copies of the run, /tmp, not kept) the window alone moved it by -0.0001 %, the step
alone by -0.0024 %, both by -0.0082 %, and a 9 ns run with the last 4 ns at 2 ps by -0.0013 %: the
step's error per edge averages out over more periods. rise_ps and fall_ps (20-80 % of a 21 ps edge)
are read off a coarser grid and move more; no row reads them. Under the fault (a copy of the tree
with the patch applied, `--corner typ --samples 2 -j 1`, build/dev/ob-fault-new in that copy) the
duty read 43.972 and 44.030 % at samples 1 and 2: missed, so the fault is still caught.
Cost: 9 to 11 s of CPU a run on this machine against 34 to 35 s for the 12 ns bench at the same
load (development copies of the typ nominal and sample runs, one at a time beside 6 to 8 other
ngspice runs): about 30 %, i.e. some 0.1 core-minute a sample.
