# vco bench: only the bands the rows read

**Seen.** The tuning bench ran every band whole, four sensitivity runs and a start run at each
corner: 234.3 / 230.0 / 238.8 ns of transient at typ / slow / fast. On the untouched tree (schematic,
`signoff sim signoff/nossclk.toml vco --corner C --out build/dev/vco-C-base`) it took 1222.5,
1243.1 and 1569.8 s of CPU (user + system of `signoff sim`; 20.4, 20.7 and 26.2 core-minutes) on
this machine loaded with 6 to 8 other ngspice runs, against 822 to 1101 s in the lighter load of
the note 'vco bench: its cost a corner stays near 13 core-minutes at the same figures'. CI's aim is
6 core-minutes a corner. No row reads the sensitivity and start runs (kib_mhz_ua, kvcc_mhz_v,
kvdd_mhz_v, f_mid_ghz, drift_mhz, startup_ns, su_*: the model takes its own block runs, and the
datasheet generator reads only the rows' values in signoff's values.csv), nor most bands: band_low
reads the lowest W1, band_high the highest W2, and band_overlap the bands that touch 9.8 to 10.2 GHz
and their neighbours by centre (3 to 10 at typ, 0 to 6 at slow, 7 to 15 at fast).

**Cause.** The bench measured everything it could at each corner, and that note found no lever
that keeps every figure at 2 ps: the cost is the simulated time, at 3.5 s (light load) to 7 s
(heavy load) of CPU a simulated ns.

**Fix (benches/vco.sp, benches/vco_post.sh).** With the deck's parameter all = 0 (CI's) the deck
decides which bands to run from a measurement of its own, and runs only those; all = 1 (`--at
all=1`) is the bench as before.
- First pass: the small-signal resonance of the tank (imag(1/Z) = 0 across tp, tn, .ac on a 200 MHz
  grid from 8 to 12 GHz) at each band's operating point, ctl 0.2 and 1.0 V: 32 operating points,
  by dynamic gmin stepping with a factor of 3 (`option gminfactor=3`, set back to the default 10
  before the transients). The estimate lies 160 to
  245 MHz under the measured frequency, smoothly over the bands (typ: 162 MHz at band 15 to 204 at
  band 0; fast: 167 to 245 MHz, 16 to 23 MHz more at 0.2 V than at 1.0 V).
- Then the transients, each as before (its own operating point, the same kick, windows and step):
  the band with the highest estimate at 1.0 V whole; the lowest at 0.2 V W1 only (the same run
  stopped after W1), or whole where its estimate corrected by the first run lies within 60 MHz of
  touching 9.8 to 10.2 GHz (fast); then, with every estimate corrected by the windows run so far
  (the offset measured - estimate, linear between the nearest windows run), every band that may
  touch 9.8 to 10.2 GHz within 15 MHz, every neighbour by centre of a band run whole that touches,
  and any band whose W1 may lie under the lowest W1 run (or W2 over the highest W2 run), until
  nothing more is asked.
- The post script takes every figure from the runs, as before (nossclk_meas freq and mean), and
  checks the choice again in its own code: a band left out may not touch 9.8 to 10.2 GHz, lie under
  band_low or over band_high, or sit next to a touching band, each within the 15 MHz margin on the
  estimate corrected by all windows run; and the corrected estimate of each window run that lies
  between others, foretold from the others, may not miss it by more than the margin
  (first_pass_err_mhz: 1.03 / 0.82 / 2.41 MHz at typ / slow / fast). Any failure exits 2 with the
  band, so the rows are not measured. Checked on copies of the typ run with a band taken out of
  runs.txt (10: next to touching band 9; 3: may touch; 15: the lowest) and with a first-pass
  estimate of band 2 moved 120 MHz down: each failed, naming the band.
- overlap_all_pct is printed with all = 1 only; kvco_band_min/max, the amplitudes, device voltages
  and power are over the windows run.

**Figures** (schematic; before: build/dev/vco-C-base, the untouched tree; after: the commands below).
The three rows' figures are the same to the last printed digit at each corner, as are
target_band, target_ctl_v and kvco_target_mhz_v, since the windows run are the same runs:

| figure | typ before / after | slow before / after | fast before / after |
|---|---|---|---|
| band_low_ghz | 9.27173 / 9.27173 | 8.91754 / 8.91754 | 9.64066 / 9.64066 |
| band_high_ghz | 10.67829 / 10.67829 | 10.31413 / 10.31413 | 11.03271 / 11.03271 |
| overlap_pct | 92.39 / 92.39 | 54.06 / 54.06 | 127.67 / 127.67 |
| bands whole / W1 only | 16 / 0, then 9 / 1 | 16 / 0, then 7 / 1 | 16 / 0, then 10 / 0 |
| transient, ns | 234.3 / 107.2 | 230.0 / 83.4 | 238.8 / 112.8 |
| CPU s (user + system of `signoff sim`) | 1222.5 / 548.4 | 1243.1 / 429.4 | 1569.8 / 705.9 |
| core-minutes | 20.4 / 9.1 | 20.7 / 7.2 | 26.2 / 11.8 |

The before and after runs ran at different times beside 5 to 9 other ngspice runs, so their CPU
times compare only roughly. Run at the same time at typ, beside the same load, the new deck (with
the first pass's default factor, below) took 554.5 s (build/dev/vco-typ-pair) and the same deck with
`--at all=1` 1125.3 s (build/dev/vco-typ-all1): 49 %. That all = 1 run printed every figure of the
untouched bench at typ to the printed digit (amplitudes, device voltages, power, start-up,
sensitivities and drift too).

The first pass took 30 s at typ, 39 at slow and 88 at fast with dynamic gmin stepping's default
factor of 10 (the direct Newton try fails on this circuit; at fast band 0's operating point took
1065 Newton iterations against 388 at typ). With the factor at 3 for the first pass alone, copies of
the deck stopped after it (ngspice on the run folder's files in /tmp, two at a time; not kept) took
43 s against 91 at fast, 37 against 43 at slow and 38 against 36 at typ, with the same estimates to
the printed digit. The bench now runs so, and its transients, and so every figure, are as before:
the after column above, with the first pass at 35, 33 and 35 s; with the default factor the same
deck took 541.2, 426.6 and 844.6 s (build/dev/vco-typ-new2, vco-slow-new3, vco-fast-new2), with the
same figures.

The other figures, now over the windows run: amp_max_v 0.76711 against 0.76817 V at typ (a band left
out), kvco_band_min_mhz_v 188.7 / 170.3 against 169 / 135 at typ / slow; the rest the same.

**Not met.** The aim of 6 core-minutes a corner: on this loaded machine the new bench took 9.1, 7.2
and 11.8; at the lighter load of the earlier note's runs (822 to 1101 s for the whole bench) half
the cost is about 6.7 core-minutes at typ and 8 to 9 at fast, with 10 bands whole. The bands that
the rows read are 9 to 10 of 16 at typ and fast, at 11 ns each, and the windows and their settling
are fixed by the figures (the earlier note; here half-period windows read 0.3 to 2.8 MHz off, and a
run at 1.0 V from the start read band 0's W2 2.0 MHz off at typ). Tried and not kept (development
copies of band 5's run at typ): the pump's part of sspd_cp replaced by 30 fF a hold node, 15 % less
CPU and W1 -0.83 MHz, but the cell is drawn as one; `.options noopiter` and `.options klu`, no gain
measurable beside the machine's load (W1 -0.4 and +0.5 kHz); source stepping alone for the first
pass's operating points (gminsteps=0), 40 % fewer iterations at typ, failed at slow ("Transient op
failed, timestep too small").

**Run.** `signoff sim signoff/nossclk.toml vco --corner C --out build/dev/vco-C-new4`; every band
and the sensitivity and start runs with `--at all=1` (build/dev/vco-typ-all1). The negative checks
of the post script ran on copies of build/dev/vco-typ-new1's folder (the first landing of the same
choice, which ran the same bands at typ).

**Later: the tuning plots** (from the open list's row tuning_plots, since removed). With all = 0 the
tuning.txt of a CI run holds 9 to 10 bands of 16, so docs/plots/make_plots.sh now draws
tuning_C.png from runs of the bench with every band (VCO_RUN, the --out folders of `signoff sim
signoff/nossclk.toml vco --corner C --at all=1`) and refuses (exit 2, nothing drawn) a run in which
a band did not run whole, a point at 0.2 or 1.0 V is missing, doubled or garbled, the post did not
end well, or a corner is missing or given twice (tests/plots/run_tests.sh, on the typ run's tables
in tests/cases/plots/vco_typ). The committed plots come from build/vco_all_typ, vco_all_slow and
vco_all_fast, run one after another on the tree of commit d903e33 (2026-12-22) on the shared
machine, with the sampler and pump cell extracted (signoff's layout key; the run's cells.spice)
and the other cells schematic:

| figure (all = 1) | typ | slow | fast |
|---|---|---|---|
| band_low_ghz | 9.28694 | 8.94122 | 9.64922 |
| band_high_ghz | 10.70392 | 10.35085 | 11.04441 |
| overlap_pct / overlap_all_pct | 91.79 / 91.79 | 55.11 / 53.24 | 124.13 / 124.13 |
| kvco_band_min / max, MHz/V | 170.0 / 247.3 | 137.8 / 204.3 | 194.7 / 277.1 |
| CPU s (user + system of `signoff sim`) | 1140.8 | 1080.5 | 1779.1 |
| core-minutes | 19.0 | 18.0 | 29.7 |

Every band's curve is an LC tank's: at each corner 1/f^2 at 0.2 V steps from band to band by the
same amount within 3 % of its mean (1.64 to 1.72e-4 GHz^-2 at typ), and each band's slope divided
by f^3 is the same within 1 % (0.212 to 0.214 MHz/V/GHz^3 at typ), as a fixed varactor swing on a
fixed capacitance that grows with the code gives. band_low and band_high lie 9 to 37 MHz over the
'before' column above (build/dev/vco-C-base, schematic; the least at fast, the most band_high at
slow); the cause is not looked into here.
