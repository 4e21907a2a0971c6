# The pump's flicker corner: the interpolated crossing, not a grid point

**Seen.** noise_pump_a2_hz's second value (the frequency where the pump's current noise is twice
its white level at 100 MHz) read 1.995e6 / 1.995e6 / 2.512e6 Hz at typ / slow / fast in CI's
clean-clone run of commit 9cd783c (block runs, the sampler and pump cell extracted): points of the
.noise sweep (10 a decade), never a value between them.

**Cause.** benches/blockruns.sh took it in awk as the last point below 100 MHz whose squared
density was at least twice the white level: the grid point below the crossing, up to a tenth of a
decade (26 %) low.

**Fix.** `nossclk_meas flicker FILE --white-at 1e8` (meas/psd.cpp, meas/README.md): the white
level is the density at 100 MHz, and the corner the highest frequency below it where the squared
density falls through twice that level, log f interpolated linearly in log S^2 between the sweep's
points either side. It fails where the density never reaches twice the white below 100 MHz (no
grid point and no 0 are printed), on a garbled or unreadable table, and sorts the table first, so
either order of frequency gives the same figure. spec_at, the log-log interpolation of a density
that the noise section reads for the bias block's noise and six times at each of the oscillator's
16 bias points, was awk too and is now `nossclk_meas density` (the same code; on the recorded noise_bias and vconoise spectra of typ, slow and fast it
gives the awk's figures within 4.4e-7, the awk's print rounding). Tests in meas/tests/test_meas.cpp
(known answers for both, a second crossing above the corner, both orders, no crossing, the
malformed inputs) and 12 mutations in meas/tests/mutations.txt, all caught.

**Figures** (the recorded noise/noise_pump.txt of that CI run, extracted sampler and pump cell;
the jitter is the model's, `nossclk_model run` of the tree before the fold on the recorded
params.txt with only the corner changed, build/refnoise_dev/params_CORNER_fc.txt):

| corner | corner before (grid) | after (interpolated, between) | jitter_pump_ps | jitter_ps |
|---|---|---|---|---|
| typ | 1.995 MHz | 2.404 MHz (1.995 .. 2.512) | 0.0308 -> 0.0314 | 0.2125 -> 0.2126 |
| slow | 1.995 MHz | 2.440 MHz (1.995 .. 2.512) | 0.0358 -> 0.0366 | 0.2273 -> 0.2274 |
| fast | 2.512 MHz | 2.556 MHz (2.512 .. 3.162) | 0.0266 -> 0.0266 | 0.1910 -> 0.1910 |

With the reference's fold as well (docs/notes/model-ref-noise-fold.md), typ reads jitter_ps =
0.2103 (model). No block run was made with the new script.
