# Block runs: kss measured at the code the loop runs at after its trim, not at code 8

**Seen.** The kss runs of benches/blockruns.sh (benches/char/kss.sp) held the pulser at code 8
(Vt3 high, Vt0..Vt2 low, fixed in the deck), and the model scaled the charge to every other code by
the pulse width: charge per cycle = (kss theta + ioff) tau(code). The loop runs at code 8 nowhere:
the bank search, the helper loop and the capture run at PTRIM_ACQ (14), and after lock the trim sets
TRIM_CODE (7) or one lower (6) where the search's final band is at or below TRIM_BAND (reset 2).
Part of the pump's charge does not scale with the width (docs/notes/loop-static-error.md, attempt
6), so the gain at the codes the loop figures are read at (bw_mhz, pm_deg, jitter_ps, tail_err_ps:
at the trimmed point) was a scaled one, never measured (open row kss_trimmed_code). kss was also
divided by the kss runs' own mean pulse, which read 0.6 to 1.3 % under tau(8) of the tau run that
the model multiplies it by (CI's clean-clone run of commit 9cd783c, model bench, extracted: 295.0 /
413.5 / 213.6 ps against 297.3 / 418.8 / 214.9 ps at typ / slow / fast), so the model's charge was
not the measured one even at code 8.

**Cause.** The deck's code was typed in, and the table's divisor was the runs' pulse, not the
width the model takes.

**Fix.** benches/char/kss.sp takes the code as parameters kb0..kb3 (each bit a source behind
1 kohm, as in tau.sp). benches/blockruns.sh picks it (KCODE) once stage 1 has found the lock band:
in the full set, the code the logic's trim sets for that band, from benches/trim_code.sh, which
reads TRIM_CODE (rtl/nossclk_trim.sv) and TRIM_BAND_INIT (rtl/nossclk_regs.sv) from their one
declaration each, checks that the trim's rule line and trim_band's reset read as the script
assumes and that no module placement overrides either parameter, and stops otherwise (tests:
tests/trim_code/run_tests.sh, in `make test`: known answers on the tree's RTL, a moved TRIM_CODE or
TRIM_BAND_INIT moving the answer, and a garbled, repeated or missing declaration, an override, a
changed rule or reset, a missing file and a bad band failing). Read rather than typed a second
time with a check: a check would need the same parse, and the script would then hold a copy to
keep in step by hand. In the loop set the code is BLOCKRUNS_PTRIM (the preset's, at which the
model's step runs). The charge window KQW and the stand-in's phase steps take tau(KCODE); kss and
ioff are divided by tau(KCODE) of the tau run, and the runs' own pulse must lie within 3 % of it
(half the smallest step between neighbouring codes), so a deck at another code stops the script;
the held difference after the pulse is read only where the pulse has ended. params.txt and
params_step.txt carry `kss_code N`; model/params.cpp requires it (a file without it is refused,
naming the key and saying that a file from before it measured at code 8), checks 0..15 and that
its tau is given. The model does not use the code otherwise: kss stays a current, exact at
kss_code and scaled by tau(code)/tau(kss_code) elsewhere (model/PARAMS.md, kss), and `nossclk_model
run` says in a comment whether the trimmed code is kss_code. The acquisition (lock_us, at code 14)
takes the scaled gain. The recorded test inputs in tests/cases/model/ gained `kss_code 8` (the
copies params_{typ,slow,fast}.txt and params_est_{slow,fast}.txt, each measured or estimated at code
8, by a line added with a comment where the copy names the code; params_hand_*.txt from
handmade.sh; params_example.txt).

**Runs.** Development runs of this script on copies of CI's recorded model-bench folders of commit
9cd783c (typ and slow: build/ksscode/typ, build/ksscode/slow, copied from that run's
build/signoff/nossclk/spec/model/CORNER/ with its header.spice and cells.spice, the decks' include
paths pointed at the copies, the kssN_first folders taken out), `LIB_REUSE=1 LIB_JOBS=1 bash
benches/blockruns.sh` with SIGNOFF_* as signoff sets them (typ: vdd 1.2, vcc 1.5, 27 C, fref
312.5 MHz; slow: 1.14, 1.425, 125 C, 318.75 MHz). Only the kss runs and pfd ran again (pfd.sp has
changed since that commit; its new deck ran on the recorded netlist, whose pfd_dz is that of
commit 9cd783c); every other run was kept. Then `build/model/nossclk_model run` on each params.txt.
All figures are **model** on **extracted** block runs. The trim code: typ lock band 7 -> code 7,
slow band 1 -> code 6 (the model's own search ended in the same bands).

| typ | kss 0.7 V (uA/rad) | kd_ua_per_rad | bw_mhz | pm_deg | lock_us | jitter_ps | tail_err_ps |
|---|---|---|---|---|---|---|---|
| before: CI's run, code 8, over the runs' pulse | 22.49 | 1.980 | 3.376 | 59.72 | 13.52 | 0.2125 | 1.695 |
| code 8 over tau(8) (the recorded kss rescaled offline) | 22.31 | 1.964 | 3.351 | 59.70 | 13.55 | 0.2131 | 1.695 |
| after: code 7 over tau(7), the recorded dead zones | 21.80 | 1.934 | 3.302 | 59.65 | 13.89 | 0.2144 | 1.854 |
| after, with this run's pfd | 21.80 | 1.934 | 3.302 | 59.65 | 13.92 | 0.2144 | 1.854 |

| slow | kss 0.7 V (uA/rad) | kd_ua_per_rad | bw_mhz | pm_deg | lock_us | jitter_ps | tail_err_ps |
|---|---|---|---|---|---|---|---|
| before: CI's run, code 8, over the runs' pulse | 19.19 | 2.057 | 4.629 | 58.45 | 16.52 | 0.2273 | 3.330 |
| code 8 over tau(8) (offline) | 18.95 | 2.031 | 4.574 | 58.54 | 16.51 | 0.2282 | 3.330 |
| after: code 6 over tau(6), the recorded dead zones | 19.63 | 2.099 | 4.716 | 58.30 | 15.75 | 0.2259 | 3.753 |
| after, with this run's pfd | 19.63 | 2.099 | 4.716 | 58.30 | 16.34 | 0.2259 | 3.753 |

The model on the recorded params.txt (with `kss_code 8` added) gives CI's model_run.txt to every
digit at both corners, so the rows differ by their params only. At the lock point the mean current
at the trimmed code lies -1.5 % (typ, code 7) and +3.3 % (slow, code 6) from code 8's over the same
divisor (kd 1.934 against 1.964, 2.099 against 2.031): small between these codes, and of either
sign (at typ the shorter pulse carries less current per unit width; the row's 1.3 times at code 0
was the schematic's and is not checked here). Against the model before, the trimmed gain was 2.4 %
high at typ and 2.0 % low at slow, the bandwidth 2.2 % high and 1.9 % low. The detector's zero moved
with the code (at 0.7 V: +1.67 -> +1.83 ps at typ, +3.38 -> +3.78 ps at slow), and tail_err_ps with
it. lock_us, at code 14 and scaled, moved +2.7 % at typ and -4.6 % at slow by the kss alone (its
resolution is about 4.5 %: docs/notes/char-cost-kss-bracket.md); the pfd run moved it +0.2 % and
+3.7 % more. The step of model.sh (phase:5ps, 60 cycles, at the model's own lock point): tail_err_ps
1.279 -> 1.477 at typ, 3.047 -> 3.544 at slow. lock_window_s 11.45 -> 11.64 ps at typ, 13.36 -> 13.41
ps at slow; sampler_v_per_rad 0.1387 -> 0.1278 and 0.1050 -> 0.1034.

Cost (char_core_min, the kept runs' CPU counted): typ 20.86 -> 22.68, slow 21.34 -> 20.95. The kss
runs: typ 9.9 -> 11.6 core-minutes (at code 7 all four sweeps about 0 ps missed their zero and ran
again, two at code 8: at 0.5 and 0.7 V the charge sweeping up now crosses zero between the sweep's
last two cycles, +6.73 and +9.78 ps, where a zero counts as missed; at code 8 it crossed below
+6.73 ps), slow 10.7 -> 10.1 (three ran again both times); pfd 48 -> 58 s at typ, 36 -> 47 s at
slow. The runs made here: 12.5 core-minutes at typ, 10.9 at slow, one
ngspice at a time on a machine shared with other long runs.

Offline, the loop bench's own comparison (row model_agreement) on CI's recorded loop folder at typ
(spec/loop/typ: the loop set's params_step.txt with its kss lines at 0.7 and 0.9 V replaced by the
code-7 lines above, same netlist; `nossclk_model step ... --ptrim 7 --cycles 59 --fll-off 17
--div-off 25` and `nossclk_meas step` as benches/loop.sh runs them, which give the recorded 27.16 %
on the unchanged file): step_err_pct 27.16 -> 29.67 %, step_offset_ps -0.57 -> -0.38. The lower
gain makes the model's step slower, and the loop's own gain was already 1.8 times the block runs'
there (docs/notes/model-agreement-attempts.md, attempt 3): this fix does not mend that row.

Not run: fast (its lock band 14 gives code 7), the loop bench and a signoff run of the fixed tree;
the figures of CI's next run replace these.
