# logic: the trim was a near-constant table, half the logic's area, and it measured no loop gain

Seen: rtl/nossclk_trim.sv fitted the band step by least squares over the search's windows (a
serial multiplier and a restoring divider) and read a 16-entry table that was flat at code 7 over
indices 2 to 6, where all three corners landed (codes 7 / 6 / 7). With the kit's typ Liberty
(build/dev/cells.sh of this tree's history: `yosys -p "read_slang rtl/*.sv --top nossclk_ctrl
--keep-hierarchy; synth -top nossclk_ctrl; dfflibmap -liberty L; abc -liberty L; stat -liberty L"`,
L = $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib) the trim was
1976 of 3964 cells (29491 of 58864 um2, 50 %). The loop model (`build/model/nossclk_model trim
--params tests/cases/model/params_C.txt`, sampled linear loop, model) gives at the codes landed and
their neighbours:

| corner (band) | code - 1 | code landed | code + 1 |
|---|---|---|---|
| typ (6), code 7 | 2.97 MHz, 59.2 deg | 3.19 MHz, 59.5 deg | 3.53 MHz, 59.8 deg |
| slow (0), code 6 | 3.42 MHz, 59.9 deg | 3.66 MHz, 59.7 deg | 3.93 MHz, 59.5 deg |
| fast (14), code 7 | 4.15 MHz, 59.6 deg | 4.47 MHz, 59.8 deg | 4.93 MHz, 59.9 deg |

and on CI's block runs of commit ff31849 (build/signoff/nossclk/spec/model/C/params.txt of
that run, the drawn cell's extraction): typ (7) 3.12 / 3.36 / 3.72 MHz at codes 6 / 7 / 8 (59.4 /
59.7 / 59.9 deg), slow (1) 4.24 / 4.53 / 4.84 MHz at 5 / 6 / 7 (59.1 / 58.6 / 58.1 deg), fast (14)
3.21 / 3.45 / 3.79 MHz at 6 / 7 / 8 (58.1 / 58.7 / 59.3 deg). Every code landed meets the rows
(2 to 5 MHz, at least 55 deg).

Cause: the loop gain goes as the detector gain times Kvco. The logic counts only the band step,
which follows Kvco's f^3 law but not the detector gain (sampler and pump, about twice as high at
fast as at typ: kd 1.49 to 3.19 uA/rad at code 7), and over the corners the step runs the wrong
way for a calibration (fast has the smallest, 3.61 counts at W = 128, against typ's 4.29 and
slow's 5.07). The table was refitted to land three corners' block runs, and the fit's arithmetic
served a rule that is nearly a constant.

Fix: rtl/nossclk_trim.sv says in its header what it does: one of two fixed codes after lock, 7
(TRIM_CODE), or 6 when the search's final band is at or below TRIM_BAND (the register at address
6, reset 2). It keeps the codes landed (typ 7, slow 6, fast 7, on both sets of block runs, so
benches/loop_presets.txt stays right), and needs no fit: the trim is 197 cells (2944 um2). The
counted step of the final pair (count(f) - count(f + 1), rtl/nossclk_search.sv) is kept for STEP
and for trim_sat (a step that does not fall). A threshold on that counted step was tried first: the
difference of two windows at W = 128 is within +-1 count (sigma 0.41), and typ's 4.29 and slow's
5.07 lie 0.78 count apart; the logic bench's typ start read 5 and took code 6 at a threshold of 5
(`nossclk_model logic`, case corner_typ: ptrim 6), so the rule reads the final band's code. The
error budget in the header: band choice within one count (one code, 7 % of the bandwidth, next to
TRIM_BAND's edge); the step as a Kvco proxy misses the varactor's curve at the locked ctl (up to
about 10 %); the detector gain is not measured (x2), and is the whole spread.
The fb_clk counter's saturation (rtl/nossclk_fbcount.sv) is dropped: the longest window (W = 1024)
at the highest ratio (11.1 GHz / (8 x 306.25 MHz) = 4.53) counts about 4640, so it could never act.
Cells after (same command): the whole logic 2456 (35799 um2); per module nossclk_trim 201 (was
1976; 2885 um2), nossclk_search 1179 (1008: the pair's step and the tolerance), nossclk_seq 334
(278: the acquisition time-out and div_en's own clear), nossclk_lockdet 187 (127: the score),
nossclk_regs 275 (283), nossclk_fcount 190 (190), nossclk_fbcount 69 (81), the synchronisers, the
reset synchronisers and the top 21 (21). `make -C rtl synth` (generic cells): 2579 cells and 317
flip-flops (4144 and 532 before).
Still open: the spread of the bandwidth at the codes landed is 3.19 to 4.47 MHz on
tests/cases/model/ (+-17 % about 3.83 MHz) and 3.36 to 4.53 MHz on CI's block runs (+-15 % about
3.94 MHz): over or at the +-15 % that a trim calibrating the loop to about 4 MHz would hold. Over
the reference range (`nossclk_model trim-table` on tests/cases/model/params_*.txt, 0.5 MHz steps)
the rule's code is inside the rows at 72 of 78 references; at fast, code 7 gives 5.15 to 5.95 MHz
at 308.75, 313.25, 315.25, 317.25 and 317.75 MHz, and no code meets the rows at 306.75 MHz (the
table's kss at that lock point; 1.19 MHz, 39 deg at code 7). A trim that calibrates needs a
measure of the loop gain; the attempts below looked for one.

## Attempts

Figures are the model's sampled linear loop (`nossclk_model trim`: the search emulated at hold_v,
the final band, every ptrim code; `trim-table`: the same at every reference from 306.25 to 318.75
MHz in 0.5 MHz steps), on three sets of block runs, all of the schematic with the sampler and pump
cell extracted: CI's clean-clone run of commit 575c2ff (typ, slow, fast); the process corners'
temperature sweeps of docs/sweeps/temperature.md (ss_nom, ff_nom, fs_nom, sf_nom at -40 to 125 C,
commit cf55eea; 24 sets; an earlier copy of ss_nom at 26, 59 and 92 C holds the same figures and is
not counted twice); the 300 mismatch draws of docs/sweeps/draws.md (kss and the detector's zero
drawn, benches/sweeps.sh; the 3 draws at fast that never lock in `nossclk_model run` are counted
here too, as the trim's view needs no lock). With the present rule: 3 of 3 CI sets, 12 of 24 sweep
sets and 281 of 300 draws inside the rows (2 to 5 MHz, at least 55 deg); over the reference range
435 of 702 (27 sets x 26 references). `python3 benches/dev/trim_study.py SETS` prints every figure
below (SETS: lines "label path", its header says how).

1. A threshold on the counted band step (above, Fix): the step of the final pair is within +-1
   count at W = 128, and typ and slow lie 0.78 count apart; the logic bench's typ start took code 6.
   Replaced by the rule on the final band's code, which sets the same codes (7 / 6 / 7).
2. The quantities the logic counts now (the final band, the band step, the final band's count at
   hold_v less 4W, which places the locked ctl on the varactor's curve) against the bandwidth at
   code 7 over the 27 CI and sweep sets (3.30 to 6.91 MHz): correlations with its logarithm -0.20,
   +0.24 (the step's logarithm) and +0.18; a log-linear estimate on any of them, or on all three,
   misses by x1.20 to x1.23 rms left one out, no better than a constant (x1.20). By band over the
   reference range, the codes that hold the rows at every set landing there lie within 0 to 5 (at
   most 1 to 5 by band, 2 to 6 codes under the present 7; that would be a table on all 702
   points), and at band 9 there is none: ff_nom at -40 C and 318.25 MHz needs code 0, typ at
   306.25 MHz code 3 or more. Cause: the loop gain goes as kss
   (the sampled amplitude times the pump's transconductance) x tau x Kvco x R, and over the sets
   kss x tau moves x1.67, Kvco at the lock point x1.55 and R x1.25, independently and partly
   cancelling (ss_nom at 26 C: kss x1.16, tau x1.27, Kvco x1.39 and R x1.10 against typ); the counts
   see only the tank (band, step) and the lock point's place (the count at hold_v), not the
   detector.
3. The lock window's width as a reading of the sampled amplitude (design study, not built). The
   window is a fixed held voltage, so its width in phase goes as 1/(sampled amplitude):
   lock_window_s x sampler_v_per_rad is 1.38 to 1.61 ps V/rad over the CI sets, while kss x1.9. The
   logic could read it in lock by an open-loop beat: ss_en low (ctl held), the bank one code off
   for 1024 clk cycles, the share of reads of ss_win inside the window is 2 theta_w / pi; then the
   bank back and a relock at the same frequency. The study emulates the 1024 reads one by one as
   the model's comparator decides. An estimate log(bw7) = 1.299 - 0.0676 band - 1.541 log(theta_w),
   fitted on 12 of the 27 sets (44 %: the four process corners at -40, 26 and 92 C), with the code
   taken from typ's pulse widths (the pulser's design ratio): at a target of 3.9 MHz the 15 sets
   not fitted on are all inside the rows (CI's 3.30 to 4.42 MHz, the sweep's 3.48 to 4.26), 388 of
   390 of their references and 298 of 300 draws (slow 1 and typ 1 outside); at 3.5 MHz 389 of 390
   and 294 of 300 (6 at fast under 55 deg). It changes the CI corners' codes: 7 / 5 / 6 at 3.9 MHz,
   6 / 4 / 4 at 3.5 MHz. Not built: it is a three-coefficient fit whose exponent (-1.5, not -1) and
   band term (-6.8 % a code) have no derivation, the target was chosen by looking at the draws, the
   draws' kss (x0.82 to x1.17 of the mean at slow, x0.72 to x1.55 over the corners) is not seen by
   it, the beat comes within 0.009 cycle a read of a whole cycle at one reference (the reads then
   visit few phases; within 0.05 cycle at 131 of 702), and building it moves the sequencer (a probe
   in TRIM with loss of lock not looked for and a relock through SS), benches/trim_code.sh and the
   code blockruns.sh measures kss at (the window comes from the same runs), and the loop presets.
4. Closed-loop readings with the stimuli the logic has in lock (CI's sets, code 7). ptrim alone
   leaves the locked phase where it is (the pump's zero does not move with the width). Hold's leak
   into ctl ((ctl - hold_v) / hold_r: +7.3 / +3.8 / -2.2 uA at typ / slow / fast) would need a held
   sin(theta) of 3.76 / 1.67 / 1.02 at code 7 (1.67 / 0.75 / 0.46 at 15), past what the detector
   gives at typ at any code, and zero where ctl locks at hold_v; one clk cycle of hold kicks the
   phase by 0.63 / 0.43 / 0.19 rad against windows of 0.73 / 0.86 / 0.49 rad, by a charge that
   depends on ctl - hold_v; a bank code for one clk cycle moves 1.085 / 1.269 / 0.885 cycles,
   whose fraction the step counted to +-1 count gives to +-0.25 cycle, and the bank's nodes settle
   over tens of ns; a divider restart under the helper pumps 37 to 55 rad; the pull-in of a band
   step by the sub-sampling loop alone takes 29 / 43 / 5 ms (Adler's mean detector current through
   the filter's impedance at the beat, where C2 shunts R). None is a stimulus of known size and of
   the order of the window, so none reads Kd x Kvco. Not run in the model.
5. A lower code where the bandwidth is highest (a centring, not a calibration): all codes 2 lower
   (5 / 4 / 5 at typ / slow / fast) puts 22 of 24 sweep sets and 298 of 300 draws inside the rows
   (ss_nom at 26 C still 6.08 MHz); code 4 at bands 0 to 2 alone holds the 100 draws at slow (3.42
   to 4.81 MHz) and leaves the sweep at 12 of 24. Not kept: each is a shift chosen on the points it
   is judged on, it moves the CI codes and the loop presets, and neither meets the row.

Still open: the row. A gain trim that calibrates needs a stimulus of known size in lock that the
blocks do not give: for example a switched current I of about 1 uA into ctl from the bias, whose
held error I / Kd (about 0.5 rad at Kd = 2 uA/rad) the lock comparator reads against the window
whose width attempt 3 reads, and which with the loop open moves the frequency by I Kvco T / C in a
time T, read by the counter; or a reference-path delay step of a few ps (the time the loop takes
back into the window). That is a change of the analog blocks, outside the logic.

A difference between the two readings: docs/sweeps/draws.md gives slow's least bandwidth over the
draws as 3.63 MHz and `nossclk_model trim` on the same files 3.90 MHz (the greatest, about 5.45 MHz,
and the count of 17 of 100 over 5 MHz agree). The draws' record reads the trimmed point that the
full run reaches from its own lock, the trim command the search emulated at hold_v; which one the
3.63 MHz draw differs in was not run down.

Run: `build/model/nossclk_model trim --params tests/cases/model/params_typ.txt` (and slow, fast,
and CI's params.txt), `build/model/nossclk_model run --params ...`, `make -C rtl synth`; attempts 2
to 5: `python3 benches/dev/trim_study.py SETS` on the sets named above.
