# A window's frequency from the phase at its ends (nossclk_meas pfreq)

**Seen.** `nossclk_meas freq` prints (n - 1) / (r_last - r_first) over the n rising crossings
inside its window: the mean over the whole cycles inside it, which leaves out up to a cycle at
each end. With the sampler clocked, the oscillator's frequency moves within each reference period
(track and hold), so what is left out is not the mean. The vco bench read its sensitivities and
drift instead with a phase interpolation written in awk on `nossclk_meas edges`, which no test
covered (the open list's row meas_freq_window), and the loop bench read its preset frequency
(preset_df_mhz, the frequency error at which the model's step starts) with freq.

On CI's lock passes (clean-clone run of commit 575c2ff, extracted sampler and pump, loop bench,
the passes' lock.wave), windows of 2 Tref ending at TEN + k Tref/16, k = -16 .. 0 (TEN: the
enable; k = 0 is the bench's own window), read as MHz off 32 fref (a development script on
copies, not committed):

| corner | freq, range over k | freq at k = 0 | pfreq, range over k | pfreq at k = 0 |
|---|---|---|---|---|
| typ | -0.568 to +0.224 | +0.1904 | +0.1353 to +0.1673 | +0.1357 |
| slow | -0.369 to -0.023 | -0.0467 | -0.0996 to -0.0891 | -0.0996 |
| fast | -0.091 to +0.030 | +0.0268 | -0.0225 to -0.0095 | -0.0095 |

freq jumps where a crossing comes into or leaves the window: by 0.71 MHz at typ between k = -7 and
k = -6. pfreq moves smoothly with k, by the slow drift of the frequency before the enable. At the
bench's window freq reads 0.055, 0.053 and 0.036 MHz off pfreq at typ, slow and fast.

**Cause.** A window of whole reference periods holds whole periods of the track/hold
modulation, so its mean frequency does not depend on where the oscillator's crossings fall against
its ends. The whole cycles inside it do: the part of a cycle left out at each end lies at one
phase of the reference, where the frequency is not the mean, and a crossing near an end adds or
drops a whole cycle of it.

**Fix.**
- meas/: `nossclk_meas pfreq FILE --p --n --from --to`. The phase in cycles at each end is
  interpolated linearly between the rising crossings either side, phi(x) = i + (x - r_i) /
  (r_{i+1} - r_i), and f = (phi(to) - phi(from)) / (to - from). It also prints the fractional
  cycles and each end's fraction. It fails where no crossing lies at or before the window's start
  or after its end (meas/README.md).
- Tests (meas/tests/test_meas.cpp, test_pfreq). A 9.876 GHz carrier phase-modulated at 312.5 MHz
  (+-98 MHz) is read over one modulation period whose ends lie 0.2 and 0.8032 cycle past a
  crossing: pfreq reads 9.876 GHz to 20 kHz (it reads 4 kHz high), while freq reads 5.2 MHz low,
  the value the test computes from the phase itself. A steady carrier with an offset on p - n
  (rising crossings a third of a cycle before the falling ones) checks each end's fraction from
  the rising crossings, so a falling or either-way crossing is caught. There are failures for a
  window outside the crossings, an empty or reversed window, a missing option, column or file, and
  the committed tests/cases/meas/pfreq_garbled.txt. The six pfreq mutations in
  meas/tests/mutations.txt (a fraction from the wrong side, whole cycles at the ends, rounded
  cycles, an empty window accepted, falling crossings, crossings of either direction) are all
  caught (`bash meas/tests/mutate.sh pfreq_frac_wrong_side ...`).
- benches/vco_post.sh: its sensitivities (kib_mhz_ua, kvcc_mhz_v, kvdd_mhz_v) and its start
  run's f_mid_ghz and drift_mhz come from pfreq, and the awk is gone.
- benches/loop.sh: the probes' frequency and the lock pass's preset_df_mhz come from pfreq, since
  the model's step starts from that frequency error, and the preset's correction of ctl and of the
  reference's delay uses it too.

**Where freq stays.** In these uses the whole-cycle count is not wrong for what it serves:
- vco_post.sh W1 and W2, which give the rows band_low, band_high and band_overlap. On CI's vco
  runs (commit 575c2ff, all = 0) pfreq reads every W1 within 0.33 MHz of freq (fast band 15;
  0.08 at typ, 0.10 at slow). It cannot read most W2 windows, nor the W1 of a band run W1 only:
  those runs end 20 ps after their last window, before the crossing that pfreq needs after it.
  The two W2 windows whose data reach one read 0.28 MHz (typ band 10) and 0.36 MHz (fast band 9)
  apart. band_low and band_high lie 150 MHz or more from their limits (a tenth of that is 15 MHz). If every window moved by 0.36 MHz,
  overlap_pct would move by at most 1.3 / 1.8 / 2.4 points at slow / typ / fast, against margins
  of 25 / 62 / 94 points. So freq stays, and the band runs stay as short as they are.
- benches/blockruns.sh, the isf run's three ib-step windows (sens_vco_ib_hz_per_a). There the
  sampler holds (its clock is held at vdd), so nothing modulates the frequency at the reference
  rate. The windows are 1.6 ns long and are not tied to any period, and freq and pfreq differ by 2
  to 62 kHz in them (CI's model bench runs) only because the frequency is still settling after
  the step. The last window ends 50 ps before the data, so pfreq could not read it.
- benches/div2_cml_post.sh: its stages run from a steady source, and it checks each stage's ratio
  to its input to 0.1 %, which whole cycles over 6 ns resolve far better than that.

**Figures before and after.**
- CI's vco runs (all = 0; copies of the run folders at typ, slow and fast): the changed post
  prints CI's post.log and tuning.txt to the character, since none of their figures reads pfreq.
- CI runs the vco bench with all = 0, so no CI waveform holds the sensitivity and start runs. So
  `signoff sim signoff/nossclk.toml vco --corner typ --at all=1 --schematic -j 1 --out
  build/dev/vco_all1_typ` was run (schematic, on the tree of commit a422b26, whose deck and
  circuits are this one's). The post before (the awk) and after were then run on copies of its
  folder. Every
  other figure is the same to the printed digit. No row reads these five, and the awk's
  crossings, printed to 9 digits by edges, explain the differences (4e-6 of the figure at most):

| figure | before (awk) | after (pfreq) |
|---|---|---|
| kib_mhz_ua | 0.274800500001 | 0.27480445 |
| kvcc_mhz_v | 64.2316 | 64.231396 |
| kvdd_mhz_v | -64.64544 | -64.64578 |
| f_mid_ghz | 10.043521298 | 10.0435213154 |
| drift_mhz | -0.982899 | -0.9829025 |

- The loop bench, recomputed on CI's loop files (the commit 575c2ff run, extracted). No pass ran
  again: its lock pass stays within LOCK_DF (1 MHz) and START_PS with either figure, so the
  transistor passes are the same. The model's step and `nossclk_meas step` were run again on
  copies of the pass's params_step.txt and lock_traj.txt, with the same arguments as
  benches/loop.sh; with the old figure they give CI's step figures to the printed digit:

| corner | preset_df_mhz before / after | step_err_pct before / after | step_peak_pct | step_offset_ps |
|---|---|---|---|---|
| typ | 0.1904 / 0.1357 | 29.62 / 34.56 | 21.90 / 24.76 | -0.363 / -0.052 |
| slow | -0.0467 / -0.0996 | 16.28 / 18.25 | 10.64 / 12.87 | -0.604 / -0.420 |
| fast | 0.0268 / -0.0095 | 54.28 / 53.82 | 28.03 / 29.01 | -3.872 / -3.710 |

  So the row model_agreement (at most 20 %) reads 34.6 / 18.3 / 53.8 % from the next run on:
  still not met at typ and fast, and met at slow with 1.7 points to spare instead of 3.7. The
  model's step is this sensitive to its start: 0.055 MHz moved it by 4.9 points at typ.

**Run.** `make test`. The vco bench: the signoff sim command above, then `SIGNOFF_DIR=DIR
SIGNOFF_FREF=312500000.0 SIGNOFF_VDD=1.2 bash benches/vco_post.sh` on a copy DIR of its folder,
once with the post of a422b26 and once with this one. The loop: `nossclk_meas pfreq lock.wave --p
'v(xtop.tp)' --n 'v(xtop.tn)' --from TEN-2Tref --to TEN`, then `nossclk_model step` and
`nossclk_meas step` as benches/loop.sh calls them.
