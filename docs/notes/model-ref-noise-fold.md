# The reference buffer's noise: folded as the sampler's

**Seen.** The model took the reference buffer's timing noise as white at its density at 1 MHz:
noise_ref_s2_hz = (input-referred density at 1 MHz) / (input slope)^2 + (delay's supply
sensitivity x 30 nV/rtHz)^2, 5.480e-34 s2/Hz at typ (3.545e-34 of it the buffer, 1.935e-34 the
typed-in supply), from benches/char/refnoise.sp's .noise of 10 kHz to 100 MHz. On CI's
clean-clone run of commit 9cd783c (block runs at typ, refbuf on the schematic, the sampler and
pump cell extracted) `nossclk_model run` gave jitter_ref_ps = 0.0509 and jitter_ps = 0.2125
(model). Each reference edge samples the buffer's noise once a period, over the whole band the
buffer passes, and that band folds into 0 .. fref/2; the sampler's held noise was folded so
(noise_sampler_v2, integrated to 1 THz) and the buffer's was not.

**What the wider band shows** (typ, the refnoise deck written as blockruns.sh's lib_deck writes it
on the header.spice and cells.spice of that CI run's typ folder, build/refnoise_dev/run; schematic
refbuf). The noise on the first stage's output n1 is 41 to 46 nV/rtHz from 100 kHz to 10 MHz and
falls above the stage's pole (about 600 MHz), by 6.6 times a decade from 1 to 10 GHz and by 4 to 5
times a decade above 100 GHz (about f^-1.3 in power): of its integral to 1 THz (1.3134e-6 V2) 12 % lies below 100 MHz, 60 % below 1 GHz and
2.24 % above 100 GHz; a run to 100 THz adds another 1.7 % (development deck, build/refnoise_dev/
no_wide). The input-referred density does not converge: it is 1.4e-8 V/rtHz at 1 MHz (the AC
coupling's high pass still cuts the gain there: 2.9 against 19 at fref), 1.6e-9 from 100 MHz to
10 GHz, and rises again above (3.6e-9 at 1 THz, where the stage has no gain). So the figure is
the output's noise over the output's slope: n1 falls through vdd/2 at 7.458e9 V/s (10 times the
input's 7.44e8 V/s; the crossing is large-signal, 100 ps after the input's), and the edge's
variance is 1.3134e-6 / 7.458e9^2 = 2.362e-26 s2 (154 fs rms).

**Fix.** refnoise.sp runs .noise of n1 over 1 kHz to 100 GHz and to 1 THz (onoise_total, as
noise.sp's sampler) and writes n1 in its transients; benches/blockruns.sh fails when the last
decade adds more than 5 % of the integral, and writes two keys in place of noise_ref_s2_hz:
noise_ref_s2 (the variance, s2) and noise_ref_supply_s2_hz (the supply term as before, a density),
with the comment line that states the 30 nV/rtHz beside them. The model (model/params.h,
Params::ref_s2_hz) folds the variance as it folds the sampler's: 2 noise_ref_s2 / fref, one-sided
over 0 .. fref/2, plus the supply's density. A new key rather than a new meaning: a file with
noise_ref_s2_hz only (every committed copy of a block run in tests/cases/model/ then; taken again
since, below) is still read by the other commands, and `nossclk_model run` refuses it, naming the key it lacks. Tests
(model/tests/test_model.cpp): white noise of 1e-35 s2/Hz over 10 GHz folds to 64 times its density
at fref = 312.5 MHz (a fold with the 2 dropped, over 32 fref or without the supply fails them); the
fold at twice fref halves; the supply's share; the parse faults.

**Figures** (model, typ, the recorded params.txt of that CI run with the two lines of
build/refnoise_dev/run in place of noise_ref_s2_hz: build/refnoise_dev/params_typ_refold.txt):

| | before (density at 1 MHz) | after (folded) |
|---|---|---|
| the buffer's timing density | 3.545e-34 s2/Hz | 1.511e-34 s2/Hz (2 x 2.362e-26 s2 / fref) |
| with the supply's 1.935e-34 s2/Hz | 5.480e-34 s2/Hz | 3.446e-34 s2/Hz |
| jitter_ref_ps | 0.0509 | 0.0404 |
| jitter_ps | 0.2125 | 0.2102 |
| jitter_ref_supply_share_pct | 35.3 | 56.1 |
| jitter_supply_share_pct | 2.03 | 2.07 |

The fold is 5 times the in-band density of n1's noise over its slope (3.1e-35 s2/Hz at 1 MHz),
and 2.3 times under the old figure, which read the input-referred density where the high pass
still cut the gain. The typed-in supply noise is now the larger part of the reference's.

**Cost.** The two .noise analyses take 0.43 s of CPU against 0.46 s for the one of 10 kHz to
100 MHz (decks with the .noise alone); the whole refnoise deck 5.23 and 5.28 s against 5.20 and
5.04 s for today's (two runs each, one after the other, on a machine loaded to about 10 on 8
cores; CI's typ run took 6.9 s): the wider band costs nothing that these runs can tell, the two
transients are the deck's cost. Not run: the whole block runs, and refnoise at slow and fast.

## The committed copies of block runs, taken again after the fold

**Seen.** The copies in tests/cases/model/ (params_typ.txt, params_slow.txt, params_fast.txt, of
the loop bench's block runs on the tree of commit ebe9ee2, schematic) held noise_ref_s2_hz only:
`build/model/nossclk_model run --params tests/cases/model/params_typ.txt` exited 2 naming the
keys it lacks, `bash docs/plots/phase_noise.sh` (its default is that file) failed with it, and
`make plots` took the noise plot from a run folder's own params.txt instead. The model's tests
held known answers on that typ copy (band 6, code 7, ctl 0.4666 V; a static error between 0.5 and
5 ps; 0.3 to 0.85 of a step left after 10 cycles), so no new copy was taken.

**Fix.** tests/cases/model/snapshot.sh took the three copies again, from the model bench's block
runs of CI's clean-clone run of commit 575c2ff (its spec/model/C/params.txt at typ, slow and
fast; the sampler and pump cell extracted). The script now reads which cells the run simulated
extracted from the cells.spice in the same run folder and writes them in the first line, where it
wrote "schematic" for every run before. It also refuses a file without both fold keys, or with
noise_ref_s2_hz. The copy differs from the run's file only in that first line and the netlist's
path, cut back to build/.... The old typ copy stays, renamed params_typ_before_fold.txt. It is
the test input for a file of block runs from before the fold: such files are in every run folder
of an older tree. The reader must still take them and `run` must refuse them. The old slow and
fast copies are replaced.

The known answers on the typ copy (model/tests/test_model.cpp) are now worked out in the test, not
read from the model:
- the lock point: 0.73409 V from band 7's tune lines at 0.7 and 0.8 V. The file's comment gives
  0.734 V.
- es = 1.8555 ps, from the kss lines at 0.7 and 0.9 V: the zero -ioff/kss = 0.116583 rad, over
  2 pi 10 GHz.
- the preset step from es +- 8 ps, each of 40 cycles to 0.005 ps, against a loop integrated in the
  test from the file's lines alone (forward Euler, 20000 steps a period: the filter, the pump's
  pulse of kss (sin theta - sin z) / cos z over tau(7), the leak, band 7's tuning). This answer
  leaves 6.16 ps of the +8 ps after 10 cycles. Twice the detector's gain leaves 4.50, and a
  swapped sign gives 10.0 ps and growing. Each of these hand mutations of the model, made and
  reverted, fails the test: the pump's current doubled, its sign swapped, the pulse of the next
  code, the detector zero's sign. The fold with its 2 dropped fails the reference's checks.
- the reference's variance 1.31341e-6 / 7.4577e9^2 and its supply part (4.63671e-10 x 30e-9)^2,
  from the copy's comment line. From those: the folded density 2 t2 / fref + supply =
  3.446e-34 s2/Hz, and the supply's share supply / (fold + supply) = 56.1 %.
- through the program: `run` takes each corner's copy and locks on the band that its comment
  gives, at the trim rule's code. On the file before the fold, `run` exits 2 naming noise_ref_s2,
  and `step` takes it.

The hand-made inputs (params_hand_*.txt) keep their tests as they were. docs/plots/phase_noise.sh
and docs/plots/make_plots.sh take tests/cases/model/params_typ.txt by default (NOISE_PARAMS gives
another, such as a run's own). Both refuse a file without noise_ref_s2 before anything is drawn
(tests/plots/run_tests.sh: noise_default, noise_given, noise_before_fold, noise_missing). The
plot's title names the copy's run and its extracted cells.

**Figures** (model, `nossclk_model run --params tests/cases/model/params_C.txt`). Each gives that
CI run's own model_run.txt line for line, apart from the params path:

| | typ | slow | fast |
|---|---|---|---|
| bank_code, ptrim_code | 7, 7 | 1, 6 | 14, 7 |
| bw_mhz, pm_deg | 3.302, 59.65 | 4.716, 58.30 | 3.611, 58.99 |
| lock_us | 13.92 | 16.34 | 13.00 |
| tail_err_ps | 1.854 | 3.753 | 5.184 |
| jitter_ref_ps | 0.0400 | 0.0631 | 0.0304 |
| jitter_ps | 0.2123 | 0.2251 | 0.1874 |

The phase-noise table from the typ copy (docs/plots/phase_noise.png, `PLOTS=noise make plots`) is
that run's pn.txt line for line. On the old copies, `nossclk_model trim` gave typ band 6, code 7:
3.21 MHz; slow band 0, code 6: 3.73 MHz; fast band 14, code 7: 4.69 MHz; the rule's code was inside
the rows at 70 of 78 references. On the new copies: 3.30, 4.72 and 3.61 MHz, and 75 of 78 (the
three outside are fast's). The logic bench (`bash benches/logic.sh`, which reads the three copies)
passes on the new copies: 87 cases, 0 failures, reset_unknown_bits 0. Its corner cases now lock
on bands 7 / 1 / 14 at codes 7 / 6 / 7, where they locked on bands 6 / 0 / 14 before (CI's run of
575c2ff, on the old copies).

**Not done.** params_est_slow.txt and params_est_fast.txt (estimate.sh) still hold
noise_ref_s2_hz. They were scaled from an older typ run than the old copy: estimate.sh run on that
copy does not give them back. Nothing reads them while params_CORNER.txt exists at every corner.
Some texts give figures "on tests/cases/model/params_*.txt" that were measured on earlier copies,
some older than the copies replaced here: rtl/nossclk_trim.sv, nossclk_search.sv,
nossclk_lockdet.sv, rtl/README.md, the comment at the lock point in benches/loop.sh, and the notes
that name those files for their runs. They were not changed. docs/datasheet.md, generated, still
lists the open row; it changes when it is next generated.

**Run:** `for c in typ slow fast; do bash tests/cases/model/snapshot.sh <CI run of
575c2ff>/spec/model/$c/params.txt $c "benches/blockruns.sh at corner $c inside the model bench of
CI's clean-clone run of commit 575c2ff (.ci/run: signoff run -j 7 signoff/nossclk.toml; its
spec/model/$c/params.txt)"; done`, then `make test` and `PLOTS=noise make plots`.
