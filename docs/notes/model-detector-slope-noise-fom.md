# model: a negative step start read 0 ps, the detector's gain carried a second cos, the noise had untested factors

All figures here are **model** figures (build/model/nossclk_model on the recorded schematic block
runs tests/cases/model/params_{typ,slow,fast}.txt); no ngspice was run for this note. "Before" is
the tree of commit 691bb1f, "after" is branch h/model21 at its last commit.

## 1. The step from a negative start

Seen: `build/model/nossclk_model step --params tests/cases/model/params_typ.txt --start-ps -11.6478
--bank 6 --ctl 0.4666 --ptrim 7 --cycles 40 --out build/dev/stepneg.txt` printed
`start_err_ps = -0` and its table began `0.000000000e+00 -0.000000 -0.000000`, though its header
said a start of -11.6478 ps; from +11.6478 ps the first row was +11.6478.

Cause: the step puts the oscillator's phase at -S f (so the crossing at phase 0 comes S after the
first instant) and the divider's next rising edge at phase 0. For S < 0 the phase already stood
past 0, so the first piece of the run found the divided edge "inside" a piece of zero length and
set the phase to the edge's (0): the preset was erased before the first sample.

Fix: model/loop.cpp: `start_divider_running` takes an edge behind the phase (by less than 16
cycles) as one that already fell: fb_clk high, the helper PFD holding it from its time (dn_r set,
its dead-zone time counted from the edge), the next toggle 16 cycles on; and a divided edge that
the phase has already reached toggles at once without setting the phase back. The step's preset
moved into model/analysis.cpp (`step_run`) so that the tests run it; main.cpp refuses a start past
half an oscillator period (the nearest crossing is then not the one aimed at). After:
the same command gives `start_err_ps = -11.6478` and a first row of -11.6478 ps at t = 0;
tail_err_ps over 40 cycles 1.52 ps (+11.6478 ps: 3.99 ps; before 4.03 ps, the change there is
item 2's). Tests: `test_step_sides` (model/tests/test_model.cpp; fails on the old loop.cpp with
the first row at 0 and |e+ + e- - 2 es| = 6.2 ps) and the program's step from -11.6478 ps.

## 2. The detector's slope

Seen: model/linear.cpp took Kd = kss cos(theta0) tau / Tref, theta0 = asin(-ioff/kss) clamped to
+-0.99, while model/analysis.cpp started its sine injection at asin(-ioff/kss) clamped to +-0.5,
and the event model's pump gave kss sin(theta) + ioff.

Cause: kss.sp (model/PARAMS.md, kss; benches/blockruns.sh's kss decks, read only) fits a line
through the three cycles nearest the charge's zero in each direction, and kss is the mean of the
two slopes there: it is the detector's slope at its zero, where the loop sits in lock. The cos on
top counted the sine's bend twice, and the event model's sine with amplitude kss had the same
lower slope at its zero. At fast (zero at -0.306 rad, cos 0.954) the bandwidth read 4.47 instead of
4.69 MHz.

Fix: model/params.{h,cpp}: `det_zero` = -ioff/kss (the measured zero) and `pump_current` =
kss (sin theta - sin th_z) / cos th_z (the sampled sine through the measured zero with the
measured slope there); the event model (loop.cpp), the linear loop (linear.cpp: Kd = kss tau /
Tref) and the sine injection (analysis.cpp) all use them. The two clamps are gone; the one bound
is in the reader: a kss line whose zero lies at or beyond pi/2 rad is refused (the form's own
limit: no sine through such a zero has the positive slope kss there; between two lines the zero
stays between theirs). A first bound at pi/4 refused the hand-made estimates
tests/cases/model/params_est_{slow,fast}.txt (0.84 rad at 0.9 V, from an older typ run), so it is
the form's limit and no tighter. Tests: the offset case
(theta0 = 0.45 rad: Kd to 1e-12, the pump's zero, slope and value at 0, event against linear at
4 MHz and 1.5 bw within 1 %; with the cos put back, three of them fail) and three reader cases
(+1.6 and -1.6 rad fail, +1.5 reads).

What this moves for the trim (rtl/nossclk_trim.sv, not changed): `build/model/nossclk_model trim
--params tests/cases/model/params_fast.txt` now gives codes 6 / 7 / 8 at 4.35 / 4.69 / 5.18 MHz
(59.8 / 59.9 / 59.8 deg), against 4.15 / 4.47 / 4.93 MHz before: fast's code 7 keeps 0.31 MHz
to the 5 MHz limit (0.53 before). `build/model/nossclk_model trim-table --params
tests/cases/model/params_typ.txt --params tests/cases/model/params_slow.txt --params
tests/cases/model/params_fast.txt` puts the rule's code inside the rows at 70 of 78 references
(72 before); all eight outside are fast's (306.75, 308.75, 310.75, 312.75, 313.25, 315.25,
317.25, 317.75 MHz: 5.18 to 6.23 MHz, and at 306.75 MHz 1.27 MHz with 40.9 deg, outside before too). Open:
the trim's rule at fast, for the logic's owner.

## 3. Noise

Seen: four single mutations of model/noise.cpp left every model test passing (S = 2 L dropped;
the reference referred at fref; the pump's duty dropped; the sampler halved): no test had a
known answer for a source.

Cause and fix: model/tests/test_model.cpp `test_noise_known`: each source against a closed form
with a wide loop (|H|^2 = 1 within 1e-3 over 10 kHz to 100 MHz) or a narrow one (|1 - H|^2 = 1),
within 0.5 %. Each mutation, applied by hand to model/noise.cpp and reverted (`make -C model
test` after each):

| mutation | tests that fail |
|---|---|
| vco: `2 * pow(10, L/10)` -> `pow(10, L/10)` | noise: vco (1.59 against 2.25 ps) |
| ref: `(2 pi fv)^2` -> `(2 pi fv / 32)^2` | noise: ref (0.0031 against 0.100 ps); the typ supply share's range |
| pump: duty dropped, `si (1 + fc/f)` | noise: pump white (x 2), pump flicker (x 4) |
| sampler: `2 v2` -> `v2` | noise: sampler (0.0285 against 0.0403 ps) |
| pump flicker with d, not d^2 | noise: pump flicker (x 2) |

The pump's flicker: a current noise gated on for tau of each period gives a fresh charge each
pulse for its white part (power S_i d, d = tau/Tref: "A Low Noise Sub-Sampling PLL ...", Section
III-C, eq. (19); "Jitter Analysis ...", Section IV-B, eq. (15)), but its flicker part hardly moves
within a period at offsets well under fref, so each pulse carries d times its amplitude: power
S_i d^2 fc/f. noise.cpp now takes S_i (d + d^2 fc/f) / Kd^2 (it took S_i (1 + fc/f) d / Kd^2).

The reference buffer: its key is a density at 1 MHz taken as white. Each reference edge samples
the buffer's whole noise band, so the right form is the sampler's, 2 sigma_t^2 / fref with
sigma_t^2 the integrated output noise over the output slope squared ("Jitter Analysis ...",
Section IV-A, eqs. (8), (9)). Not done: benches/char/refnoise.sp runs .noise from 10 kHz to 100
MHz and blockruns.sh keeps the density at 1 MHz, so the integral is not measured, and the model has
no bandwidth to fold with. With a noise band B the reference's power would grow by about 2 B /
fref (a B of 1 GHz: about 6 times; not measured). Open: refnoise.sp should integrate the first
stage's output noise over its band (as noise.sp's circuit 2 does for the sampler) and write it.
Since done (noise_ref_s2, folded by the model): docs/notes/model-ref-noise-fold.md.

The supply's share: the model reads the split blockruns.sh writes in its comment above
noise_ref_s2_hz (input part A / B^2, supply part (C D)^2 with D the typed-in 30 nV/rtHz) and prints
`jitter_ref_supply_share_pct` (the supply's share of the ref source) and `jitter_supply_share_pct`
(its share of the jitter's power). A line that does not parse, repeats or does not add up to the
key within 1e-4 fails the read. Open: a params key for the split would be cleaner than a comment;
that is blockruns.sh's, not the model's. Since done: the supply's part is its own key,
noise_ref_supply_s2_hz, and the line is a check (docs/notes/model-ref-noise-fold.md).

## 4. The figure of merit

`run --power-mw W` prints `power_mw_given` and `fom_db` = 10 log10((jitter / 1 s)^2 (W / 1 mW))
("Jitter Analysis ...", Section V, eq. (34)). An option, not a params key: params.txt holds block
figures from the block runs, and the loop's power in lock is the transistor loop bench's power_mw
(benches/loop.sh). Known answer: "A Low Noise Sub-Sampling PLL ...", Abstract and Section V: 0.15
ps rms from 10 kHz to 40 MHz, 4.2 mA from a 1.8 V supply (the PLL core with the reference buffer;
the FLL's 0.8 mA off in lock): 7.56 mW, 10 log10((0.15e-12)^2 x 7.56) = -247.69 dB. The paper's
own FOM is in its eq. (25) and Table I, which the stored text lacks (garbled), so no printed value
of it is quoted here.

## Figures (model, schematic block runs)

Runs: `build/model/nossclk_model run --params tests/cases/model/params_C.txt` on 691bb1f
(before) and `... --power-mw W` on h/model21 (after), W the loop bench's power_mw of
docs/notes/loop-settling-stop.md (schematic transistor loop: typ 13.690, slow 12.054, fast 15.731
mW; an older tree's run, so fom_db is an illustration of the figure, not a measurement of this
tree).

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bw_mhz | 3.189 | 3.208 | 3.664 | 3.728 | 4.470 | 4.691 |
| pm_deg | 59.52 | 59.55 | 59.73 | 59.68 | 59.81 | 59.86 |
| bw_event_mhz | 3.142 | 3.161 | 3.612 | 3.676 | 4.462 | 4.682 |
| kd_ua_per_rad | 1.485 | 1.495 | 1.698 | 1.729 | 3.188 | 3.351 |
| jitter_ps | 0.2191 | 0.2103 | 0.2450 | 0.2371 | 0.1900 | 0.1845 |
| jitter_pump_ps | 0.0723 | 0.0406 | 0.0688 | 0.0402 | 0.0318 | 0.0182 |
| lock_us | 14.93 | 14.93 | 17.03 | 17.08 | 12.81 | 12.60 |
| tail_err_ps | 1.796 | 1.792 | 2.927 | 2.910 | 5.097 | 5.014 |
| jitter_supply_share_pct | - | 1.99 | - | 3.40 | - | 1.65 |
| jitter_ref_supply_share_pct | - | 35.3 | - | 53.5 | - | 17.8 |
| fom_db | - | -242.18 | - | -241.69 | - | -242.71 |

No row's verdict moves (bandwidth 2 to 5 MHz, phase margin at least 55 deg, jitter at most 1.5 ps,
cold lock at most 20 us); fast's bandwidth keeps 0.31 MHz to its limit.

Run: `make -C model test` (178 passed, 0 failed) and the commands above.
