# The model's phase step against the transistor loop's: three attempts on CI's recorded run

**Seen.** Row model_agreement (loop.step_err_pct, at most 20 %) read 45.5 / 29.7 / 58.0 % at typ /
slow / fast in CI's clean-clone run of the loop bench (extracted sspd_cp; recorded in
the clean clone's build/signoff/nossclk/spec/loop/{typ,slow,fast}/: lock_traj.txt, command.log,
blockruns.log, blocks/params_step.txt, blocks/kss*/, lock.wave). Every figure below is **model**
against that run's transistor trajectory, offline: no ngspice was run. The comparison is the
bench's own (benches/loop.sh, "The model comparison"), made by build/dev/run1.sh (not tracked):

    nossclk_model step --params blocks/params_step.txt --start-ps START --bank LOCK_BAND --ctl auto \
      --ptrim STEP_PTRIM --cycles STOP --fll-off 17 --div-off 25 --out m.txt [options below]
    nossclk_meas step m.txt lock_traj.txt --model-col unwrapped_ps --tran-col err_ps \
      --model-t0 -Tref/2 --tran-t0 STEP_T_SHIFT --settle 10

with START, STOP from lock_traj.txt's header, LOCK_BAND from blockruns.log, STEP_PTRIM and
STEP_T_SHIFT from command.log (`bash build/dev/run1.sh CORNER auto [options]`; PARAMS=FILE replaces
params_step.txt). Without options it gives the run's own figures to every digit.

| run (options) | typ: step_err_pct / step_offset_ps | slow | fast | kept |
|---|---|---|---|---|
| the bench before: --ctl auto (the lock point) | 45.52 / +0.50 | 29.74 / -1.26 | 58.02 / -4.23 | |
| 1. `--start-df-mhz PRESET_DF` (+0.1905 / -0.0467 / +0.02735 MHz) | 27.48 / -0.56 | 25.27 / -1.09 | 58.55 / -4.36 | yes (bench) |
| 2. 1 and `--kss-mem M` (M = 1.55 / 1.13 / 0.63 cycles) | 25.01 / -0.87 | 28.60 / -1.18 | 59.93 / -4.55 | option only |
| 3. diagnosis: 1 with kss and ioff x 1.57 / 1.26 / 2.43 (the loop's own charge, below) | 7.83 / -0.30 | 29.09 / -0.93 | 52.53 / -2.06 | no |
| 3 and 2 together (x 1.57 / 1.30 / 2.43 with M) | 14.13 / -0.42 | 35.87 / -0.89 | 57.36 / -1.97 | no |

**Attempt 1: the start's frequency error** (model/main.cpp, benches/loop.sh).
Cause: the model's step started at its lock point, with no frequency error, while the transistor
pass starts preset_df_mhz off 32 fref (measured in the same run over the 2 Tref before the enable:
+0.19 MHz at typ). A 0.1 MHz error at the start moves step_err_pct by about 20 points at typ
(docs/notes/model-agreement-typ.md). Fix: `nossclk_model step --start-df-mhz D` (with --ctl auto)
starts ctl and v1 where the band's measured tuning puts the oscillator D MHz off 32 fref, and the
loop bench passes its own preset_df_mhz (and prints step_start_df_mhz). Tests (model/tests/
test_model.cpp): D prints back as preset_df_mhz for +0.2 and -0.2 MHz; one period after the first
instant the error has moved by -D Tref / fvco (-0.064 ps for +0.2 MHz, within 10 %) against the
start at the lock point, and by +0.064 ps for -0.2 MHz; a garbled value, a fixed --ctl and a D the
band does not reach exit 2. Kept: typ -18.0 points, slow -4.5, fast +0.5.

**Attempt 2: the detector's memory** (model/loop.cpp, loop.h; option --kss-mem).
Cause examined: the kss runs find a different zero in each sweep direction (typ, 0.7 V: +6.29 ps
sweeping up, -2.95 ps down, 3 ps a cycle), so a cycle's charge depends on the phase of the cycle
before. The cell gives a reason: the pump's mirrors do not settle inside the pulse (UP's half step
951 ps against a 267 ps pulse: circuits/pump.spice). With the charge following
(1 - M) sin theta_k + M sin theta_(k-1), a sweep of r a cycle moves the zero by +M r up and -M r
down, so M = (z_up - z_down) / (2 r): 1.54 and 1.62 at 0.7 and 0.9 V at typ, 1.03 and 1.15 at 0.5
and 0.7 V at slow, 0.53 and 0.69 at fast, 1.55 / 1.13 / 0.63 at the lock points (linear in ctl).
A fit of each run's twelve cycles to a sin theta_k + b sin theta_(k-1) + q0 (build/dev/kfit2.py)
agrees at typ and slow (b / (a + b) = 1.51, 1.64; 0.93, 1.05), with about half the rms of the same
fit on the next cycle's phase; at fast 0.62 and 0.81. Fix: Loop::set_detector_memory and `--kss-mem M`
(0 by default; the sample before the first instant is taken one period earlier at the oscillator's
frequency, so a phase standing still pumps the same charge). Tests: M = 1 pumps the charge of the
sample one period before, M = 0.5 the mean (both within 1e-6), the sign, a standing phase
unchanged, a garbled or negative M exits 2. Not kept in the bench: on top of attempt 1 it reads
-2.5 points at typ, +3.3 at slow and +1.4 at fast, and at typ with the loop's own gain (attempt 3)
it goes from 7.8 to 14.1 %. The loop's own charges (attempt 3) fitted the same way over instants 1
to 17 give 1.73 at typ and 1.01 at slow, but there the phase moves by under 0.5 ps a cycle, so the
two samples are nearly the same and the split between them is loose: the memory is not shown
wrong, only not shown to improve the step.

**Attempt 3: where the two trajectories differ** (a reading of the recorded run; nothing kept).
Method (build/dev/inloop.py): the charge into the filter over each reference period of the lock
pass, from v(xtop.ctl) of lock.wave through the filter the model uses (params_step.txt: R, C1,
C2 + ctl_extra; v1 integrated from the deck's .ic, both capacitors at ctl0): Q = C2' dctl + C1 dv1
from 5 ps before an instant to 5 ps before the next. It reads 0.00 to 0.07 fC in each of the six
periods before the enable (pump off), and C2' times ctl's jump across the pulse alone gives 94 to
95 % of it after the enable. The helper's up and dn stay at 0 V throughout. At the first instant the phase has stood still
for many periods (before the enable), so no memory enters:

| corner (code) | first error | loop's charge | model's (kss sin theta + ioff) tau | ratio | loop's slope, instants 1..17 | model's kss tau |
|---|---|---|---|---|---|---|
| typ (7) | +9.69 ps | 5.46 fC | 3.01 fC | 1.81 | 10.2 fC/rad, zero +0.79 ps | 6.51 fC/rad, zero +1.7 ps |
| slow (6) | +9.48 ps | 2.89 fC | 2.36 fC | 1.23 | 8.3 fC/rad, zero +3.7 ps | 6.63 fC/rad, zero +3.3 ps |
| fast (7) | +10.24 ps | 12.80 fC | 6.41 fC | 2.00 | 16.9 fC/rad, zero -4.25 ps | 6.95 fC/rad, zero -5.5 ps |

The tank's differential peak in the loop is that of the kss runs' stand-in (0.77 / 0.67 / 0.84 V
against 0.761 / 0.658 / 0.832 V), and so is its slope at the rising crossings (46.3 / 41.0 / 49.2
V/ns against the stand-in's 47.8 / 42.2 / 51.2, build/dev/slope.py). The pump's current, C2' dctl/dt
averaged over one oscillator period (build/dev/shape2.py), flows over the same 0 to 250 ps after the
instant as in the kss runs, but larger: at fast 85 uA at its peak at the first instant (+10.24 ps,
standing), where the kss run at 0.7 V gives 21 uA at +3.59 ps after +0.48 ps and 42 uA at +0.61 ps
after +3.59 ps: the previous cycle's phase outweighs the present one's. A memory longer than one
cycle leaves a sweep unable to give the charge of a phase standing still: fits of each run's
twelve cycles to a sin theta_k + B y_k + q0, y the earlier samples low-passed with a retention alpha
a cycle (build/dev/iirfit.py), match the cycles about equally well from alpha = 0.2 to 0.7 and give
2.9 to 5.2 fC at typ's first instant (the loop 5.46), 2.5 to 3.7 at slow (2.89) and 9.0 to 13.7 at
fast (12.80). The oscillator's frequency over each period against the mean ctl
gives 219.5 MHz/V at fast against the table's 217.0 (and +0.15 MHz off it), 235 against 234 MHz/V
at slow (-5.2 MHz off); at typ 260 against 195 MHz/V (-3.2 MHz off), from 6 mV of ctl only, so not
settled. At fast the loop's charge is not one gain times a sine: 0.33 fC/ps from +10 to +5.6 ps,
1.3 to 1.8 fC/ps about 0 ps (the pump's pair leaving its linear range at the large held
differences is one candidate, not measured).
Cause (in a sentence): the detector in the loop pumps 1.2 to 2.0 times the charge per cycle that
the block runs' kss and ioff give at the same phase and code, and the model's step is slower for
it; with the loop's own gain the step reads 7.8 % at typ, but 29.1 % at slow and 52.5 % at fast,
where the transistor loop reaches its settled error without the undershoot (to -8.6 ps) that a
larger linear gain gives the model. The pulse's scaling from code 8 cannot be all of it: even a
charge that did not scale with the pulse at all would give tau8 / tau(code) = 1.11 / 1.20 / 1.11.
Not kept: the gain is read from the very trajectory the row compares with.

**Fix.** Kept: attempt 1 (model/main.cpp --start-df-mhz, benches/loop.sh passes preset_df_mhz).
Kept in the model, off in the bench: attempt 2 (--kss-mem). Open: the block runs' kss sweeps a 3 ps
jump every cycle, and no run measures the charge of a phase that stands still for several cycles,
as in the loop; a kss run whose phase stands still for a few cycles at each of a few values
(benches/char/kss.sp holds only a sweep's first value for nset + 1 cycles today) would give the
detector's settled charge and, against the sweep, its memory.
Not run: any ngspice (none of the three corners was run again).

**Run.** `bash build/dev/run1.sh CORNER auto [--start-df-mhz D] [--kss-mem M]` on the recorded
folders (the commands above); the loop's charges: `python3 build/dev/inloop.py CORNER`.

**Later, with the detector's slope as measured.** Merged with the model's change to the detector's
form (kss taken at its measured zero, no second cos; docs/notes/model-detector-slope-noise-fom.md),
the same offline comparison of attempt 1 (build/dev/run1.sh CORNER auto --start-df-mhz D, as in the run below, with this
tree's model, CI's recorded folders of commit 27cfe06) reads 27.2 / 26.0 / 56.3 % (step_offset
-0.57 / -1.11 / -4.22 ps) at typ / slow / fast. The loop bench of the next CI run gives the row's
figure.

**Attempt 4: kss measured at the trimmed code** (benches/blockruns.sh, benches/char/kss.sp;
docs/notes/char-kss-trimmed-code.md). Cause examined: the block runs' kss was measured at pulser
code 8 and scaled by the pulse width to the code the step runs at (7, or 6 at slow), though part of
the charge does not scale with the width. Fix kept: the kss runs at the code the logic's trim sets
for the lock band (and the loop set at its preset's code). CI's clean-clone run of commit 575c2ff
(loop bench, extracted): step_err_pct 29.62 / 16.28 / 54.28 % at typ / slow / fast, against 27.2 /
26.0 / 56.3 % before; slow now meets the row, typ and fast do not. The offline prediction at typ
(29.67 %) held. What attempt 3 found stands: the detector in the loop pumps more charge per cycle
than any kss sweep gives at the same phase and code, and a larger measured gain is what the step at
typ and fast lacks. A block run that holds the phase still for several cycles at each of a few
values (the charge a loop at rest sees) is the measurement that is left; it was not built.
