# vco bench: its cost a corner stays near 13 core-minutes at the same figures

**Seen.** The tuning bench before this change (commit 55539a0, schematic, `signoff sim
signoff/nossclk.toml vco --corner C --out build/dev/vcocost/base_C`) took 822, 799 and 1101 s of
user time (13 min 46 s, 13 min 23 s and 18 min 25 s of wall time) at typ, slow and fast, on a
machine shared with other ngspice runs. The aim was 5 core-minutes a corner, with every figure the
post prints within 2 MHz (frequencies) and 1 % (overlap) of these runs.

**Where the time goes.** 21 transients: 16 band runs of 11.15 ns (178.4 ns), four sensitivity runs
of 7.6 ns (30.4 ns), one start run of 26.8 ns (typ): 235.6 ns at a fixed 2 ps step (tmax; 5601 time
points a band run, all but about 40, at breakpoints, a full 2 ps). A development copy of the bench
at typ (schematic; band 15, from its own operating point, to 7.6 ns; ngspice `rusage all`) took 26.6
s: 3.5 s of CPU for each simulated ns, i.e. 235.6 ns x 3.5 s = 825 s, which is the whole bench. In a
second such run (the pk test below), 24.1 s of the transient's 28.8 s was device evaluation (matrix
load: the ~320 kit instances of the vco, bias block, refbuf, sampler and pump, first divider and
output buffer, 1579 equations), 2.3 s LU factoring, 0.8 s solving; 3.33 Newton iterations a time
point. The `reset` before each run (it re-parses the deck: 0.37 s) and its operating point (dynamic
gmin stepping: 0.48 s) cost under 1 s a run, about 18 s a corner. At fast (a longer reference
period: 240 ns in all) the before and after runs' 1101 and 847 s are 4.6 and 3.5 s a simulated ns:
the machine's load moves the cost that much.

**Why the levers do not reach 5 minutes.**
- The 32 windows alone (one reference period each, 3.1 to 3.3 ns, two a band; whole periods because
  the sampler's track/hold moves the frequency within each period) are about 102 ns: some 6
  core-minutes at 3.5 s/ns before any settling. 5 minutes is about 85 ns.
- Time step: 2 ps is 47 steps a cycle at 10.7 GHz (45 at fast's 11.03 GHz), already under the 50 a
  cycle that frequency asks for in the top bands; trap's own frequency error is about (w h)^2/12,
  0.14 % (14 MHz) at 2 ps, so any other step moves every frequency by MHz. (The deck's header says
  50 a cycle at 10 GHz; its top bands get fewer. Not changed here: a shorter step would move the
  figures and cost more.)
- Newton tolerance: the same two band runs (0 and 15, typ) with `.options reltol=3e-3` took 3.29
  iterations a point instead of 3.33 (no gain) and moved W1 and W2 by under 0.01 MHz. KLU would
  speed up only the factoring and solving (11 % of the transient) and broke band 1's operating point
  at slow before; not tried.
- Settling before W1 (4.3 ns of each band run): the frequency is still moving there, most at slow
  and fast. Read from the before runs' own waveforms (nossclk_meas freq over one reference period:
  the same waveform as a run with W1 and the step earlier), W1 started 0.2 / 0.4 / 0.6 / 0.8 ns
  earlier moves the 16 bands' W1 by at most 0.13 / 0.10 / 0.36 / 1.38 MHz at typ, 0.40 / 0.88 / 1.13
  / 2.71 MHz at slow and 0.54 / 1.30 / 2.33 / 2.46 MHz at fast, and W2 would move with it: 0.4 ns
  (6.4 ns a corner, under 3 % of the cost) already takes 1.3 MHz of the 2 MHz at fast. W2 started
  0.05 / 0.10 ns nearer the ctl step moves it by up to 0.36 / 1.03 MHz (typ).
- A start near the settled state: the same development deck with the amplitude detector's node pk
  held at its settled mean (0.528 V, band 15, typ) through the operating point still overshot to
  0.92 V of amplitude (1.28 V from the plain start) and settled by about 3.7 ns, because the tank's
  envelope grows faster than the amplitude loop (tail gates behind about 1 ns) follows; and it read
  W1 1.0 MHz above the bench at 4.3 ns, because the base bias vb (0.5 pF on the bias string)
  remembers the plain start's overshoot for many ns (1.2772 V rising to 1.2790 V over W1, against
  1.2810 V settled). The bench's figures carry that start-up residue, so any faster start reads
  about 1 MHz (typ) or more (slow) away from them.
- Sensitivity runs: their W1 is not settled either; read 0.2 / 0.4 ns earlier from the before runs'
  waveforms, kib_mhz_ua moves from 0.237 to 0.256 / 0.279 at typ and from 0.274 to 0.309 / 0.344 at
  fast.
- Bands in one transient: a bank code changed inside a run settles over tens of ns (Tuning curves
  read with the bank code stepped inside one run were wrong), more than the 4.3 ns a band's own
  start costs.
- What is left in the deck: the band runs ran 0.1 ns past W2, which nothing reads (freq and mean
  need data only up to W2's end): now 0.02 ns (1.3 ns a corner, under 1 %), and the reference node
  is no longer saved or written (nothing reads it). The start and sensitivity runs keep their 0.1
  ns: pfreq (nossclk_meas pfreq, docs/notes/meas-pfreq-window.md) needs a crossing after the
  window's end.

**Fix (benches/vco.sp).** Those two trims only; the windows, step, kicks, runs, solver and loads are
unchanged, and every figure is the same to the printed digit (table below). Not met: the bench still
costs about 13 to 18 core-minutes a corner, within the machine's load-to-load spread of the before
runs. At a 2 ps step nothing here reaches 5: the windows alone cost about 6. What would come nearer,
each a change of the figures for the owners of the bench and of the rows to choose: fewer bands a
corner (band_low, band_high and overlap_pct need band 15, band 0 and the pairs around the bands that
touch 9.8 to 10.2 GHz: bands 3 to 10 at typ, 10 of 16 in all; the Kvco spread and overlap_all_pct
use all 16, and which bands touch is known only after the run), or figures defined from a later,
settled window (costlier a run, not cheaper). Running the corners' bands on more cores shortens the
wall time, not the core-minutes.

**Run.** `signoff sim signoff/nossclk.toml vco --corner C --out build/dev/vcocost/after_C` for C =
typ, slow, fast; the fault in a copy of the tree with tests/faults/vco_msb_half.patch applied, the
same command with `--out build/dev/vcocost/fault_typ`. The development decks (the bench's run.sp
with `rusage all` after a tran, `.options reltol=3e-3`, or `.ic v(xdut.pk)=...`) were not committed.

**Figures before and after** (schematic; runs build/dev/vcocost/base_C, before, and after_C, after).
Every figure the post and the deck print is the same before and after at each corner, to the printed
digit (the waveforms are the same up to each band run's new end), so one column a corner holds both.
The times are user and wall time of `signoff sim` on the shared machine: the after runs' 7 to 23 %
less user time is the machine's load, not the change, which saves about 1.3 ns x 3.5 s = 5 s a
corner.

| figure | typ | slow | fast |
|---|---|---|---|
| amp_min_v | 0.744295 | 0.63511 | 0.810531 |
| amp_max_v | 0.768172 | 0.664401 | 0.900644 |
| vce_max_v | 1.34142 | 1.27322 | 1.4193 |
| vbc_max_v | 0.287957 | 0.196034 | 0.384564 |
| lv_max_v | 1.16722 | 1.07322 | 1.26622 |
| vco_power_mw | 2.43771 | 2.62253 | 2.32635 |
| startup_ns | 1.08243 | 2.1669 | 0.655223 |
| su_vce_max_v | 1.49579 | 1.33602 | 1.68133 |
| su_lv_max_v | 1.16483 | 1.071 | 1.26244 |
| band_low_ghz | 9.27175 | 8.91755 | 9.64068 |
| band_high_ghz | 10.67831 | 10.31414 | 11.03275 |
| overlap_all_pct | 90.96 | 52.39 | 127.12 |
| kvco_band_min_mhz_v | 169 | 135 | 195.1 |
| kvco_band_max_mhz_v | 246 | 202.3 | 275.7 |
| overlap_pct | 92.39 | 54.07 | 127.69 |
| target_band | 6 | 0 | 14 |
| target_ctl_v | 0.4629 | 0.4322 | 0.6641 |
| kvco_target_mhz_v | 207.6 | 202.3 | 199.3 |
| kib_mhz_ua | 0.237268 | 0.325935 | 0.273809 |
| kvcc_mhz_v | 60.2608 | 47.6378 | 48.2796 |
| kvdd_mhz_v | -79.9881 | -67.9892 | -73.2075 |
| f_mid_ghz | 9.949081980 | 9.594647547 | 10.307955271 |
| drift_mhz | 0.415073 | 0.355588 | -0.501839 |
| user time before / after (s) | 822.04 / 717.04 | 799.11 / 740.08 | 1101.01 / 846.59 |
| wall time before / after | 13:45.82 / 11:58.58 | 13:22.88 / 12:22.14 | 18:24.66 / 14:07.78 |

**Fault.** In a copy of the tree with tests/faults/vco_msb_half.patch applied, the changed bench at
typ (schematic, run build/dev/vcocost/fault_typ in that copy): band_low_ghz = 9.94567, over the 9.8
GHz of the row, so band_low is missed and the fault is caught at typ (band_high_ghz 11.06932,
overlap_pct 91.67; 596 s of user time). At fast (run build/dev/vcocost/fault_fast in that copy):
band_low_ghz = 10.32141, missed, so the fault is caught at fast as well; band_high_ghz 11.43547; no
band touches 9.8 to 10.2 GHz there, so the post printed the range figures and left overlap_pct out,
as it should (the row band_overlap then fails for want of its figure). All 21 operating points
solved in both runs. Slow was not run with the fault.

**Later.** The bench now runs only the bands that the rows read, chosen by a small-signal first
pass and the runs themselves, and the sensitivity and start runs only with `--at all=1`: every
figure of the three rows the same to the printed digit, 83 to 113 ns of transient a corner
instead of 230 to 239 (the note 'vco bench: only the bands the rows read'). Also measured there,
on a development copy of band 5's run at typ: the pump's part of sspd_cp replaced by 30 fF a hold
node took 15 % less CPU and moved W1 by -0.83 MHz; not kept: the sampler and pump are one cell,
sspd_cp, to be drawn and extracted as one, and a bench that takes the sampler alone would lose it
then.

**The step in the top bands, against the rows' margins.** The 2 ps step gives 45 to 47 steps a
cycle in the bands above 10.6 GHz, under the 50 a cycle that the deck's other runs keep. With the
step fixed (tmax 2 ps, method trap), trapezoidal integration of the tank keeps its amplitude and
advances its phase by 2 atan(w h / 2) a step instead of w h, so every frequency reads low by
1 - atan(x)/x, x = pi f h; the error goes as the square of the frequency, and no other integrator
error moves a band's frequency. At the band edges of CI's clean-clone run of commit 575c2ff
(vco bench, schematic; computed from the formula, not a further run):

| corner | band_high (GHz) | steps a cycle | read low by, 2 ps | at 50 a cycle | difference | margin to 10.2 GHz, a tenth |
|---|---|---|---|---|---|---|
| typ | 10.70392 | 46.7 | 16.09 MHz (0.150 %) | 14.05 MHz | 2.04 MHz | 504 MHz, 50 MHz |
| slow | 10.35085 | 48.3 | 14.56 MHz (0.141 %) | 13.59 MHz | 0.97 MHz | 151 MHz, 15 MHz |
| fast | 11.04441 | 45.3 | 17.68 MHz (0.160 %) | 14.50 MHz | 3.18 MHz | 844 MHz, 84 MHz |

A 50-a-cycle step in the top bands would move band_high by at most 3.2 MHz: 1 MHz at slow against
a tenth of the margin of 15 MHz, and 3.2 MHz at fast against 84 MHz; the low read is on the side of the limit (band_high is a least value), so no verdict can
turn on it. band_overlap is a ratio of neighbouring bands: the error's share differs between two
bands some 90 MHz apart by under 0.003 % of the frequency, 0.3 MHz of a 90 MHz step, about 0.3
points of overlap against the 25 points of the least margin (55.11 % at slow against 30 %).
band_low (9.29 / 8.94 / 9.65 GHz) has 52 to 56 steps a cycle. So the top bands' 45 to 47 steps
move no verdict and no figure by a tenth of its margin, and the step stays 2 ps in every run:
a shorter step there would cost 10 % more of those bands' runs for under 3.2 MHz.
