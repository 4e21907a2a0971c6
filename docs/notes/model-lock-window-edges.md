# The model's lock comparator: a window about zero error, where the comparator's sits about the held zero

**Seen.** The model decided ss_win = |sin theta| > sin(2 pi f lock_window_s), a window symmetric
about zero phase error with half the sum of the two edges' distances (benches/blockruns.sh,
lock_window_s). The comparator's window is centred where the held difference after the pulse is
zero: -2.60 / +1.06 / -5.35 ps at typ / slow / fast in CI's block runs of commit 575c2ff (the held
line of kss_cycles.txt), and its edges are fixed voltages against the held sine, so the share of
a loss's reads inside came out wrong too (docs/notes/lockcmp-window.md, its model section). 100
draws at fast (below) on the tree of commit 8e71c8e: 14 of 100 never declared lock within 60 us,
every draw whose static error was moved below -1.7 ps (sspd samples at -6.87 ps and below: 4, 5,
19, 20, 38, 46, 57, 68, 82, 84, 85, 86, 94, 95). docs/sweeps/draws.md recorded 3 (38, 46, 84) on
an earlier nominal run and model; the frequency gate of capture and lock came in since.

**Cause.** The settled error of those draws (the pump's zero moved by -1.7 to -4.2 ps, so about
-6.9 to -9.4 ps) lay at or beyond the model's half-width of 8.0 ps about zero, where the logic's
run of reads inside (LOCK_CNT) did not complete; the comparator centres its window on the held
zero, -5.35 ps, and reads them inside (-13.3 to +2.5 ps at fast, below).

**Fix** (model/params.cpp, Params::outside_lock_window; model/loop.cpp; benches/blockruns.sh).
- The block runs write both edges as the deck measures them, in phase error, and the held line's
  zero: lock_window_lo_s, lock_window_hi_s, lock_held_zero_s (required; lo < zero < hi; the old
  key lock_window_s is refused by name).
- The model compares the held difference v = -a sin(theta - th0) with the two thresholds. The
  deck gives the held line at zero error (value and slope) and the volt edges through it, so
  matching v and its slope there gives tan th0 = 2 pi f0 zero and the thresholds over the peak,
  (edge - zero) 2 pi f0 cos th0 (f0 = 32 fref): exact in the deck's figures. The held zero is a
  shift of the sine's phase, not an offset of the held voltage: it moves later as the devices slow
  (fast, typ, slow, like a sampling delay), and beyond 8 ps of error CI's kss cycles fit the shifted
  sine with 5.9 / 4.6 / 5.3 mV rms at fast / slow / typ against 11.6 / 6.5 / 3.7 mV for a sine plus
  an offset (tried first: it put fast's lower edge at -16.1 ps, not -13.3).
- The copies tests/cases/model/params_{typ,slow,fast}.txt get the three keys of that run (its
  comment line's edges and line; the comparator of that run, not the present one); the other test
  inputs get edges symmetric about a held zero at 0, at the half-width they had.

Edges of the sine and share of a uniform phase inside (CI's run; before: +-lock_window_s and
2 (2 pi f W) / pi):

| corner | edges before (ps) | edges now (ps) | share inside before | now | score drift a read (2 - 3p) before / now |
|---|---|---|---|---|---|
| typ | +-11.64 | -15.41 / +10.27 | 0.466 | 0.514 | 0.60 / 0.46 |
| slow | +-13.41 | -15.77 / +16.43 | 0.547 | 0.657 | 0.36 / 0.03 |
| fast | +-8.01 | -13.31 / +2.51 | 0.314 | 0.310 | 1.06 / 1.07 |

**Results** (model on the copies; before: commit 8e71c8e).
- `build/model/nossclk_model run --params tests/cases/model/params_C.txt`: lock_us 16.61 / 14.45
  / 13.05 -> 16.58 / 14.42 / 13.37 us (typ / slow / fast); bw, pm, tail error and jitter unchanged.
- The draws at fast, made as benches/sweeps.sh makes them from the copy params_fast.txt and the
  static errors of docs/sweeps/mismatch.md (zero moved by pe_k - mean; kss not scaled: the record
  holds no per-sample kss), `nossclk_model run` each: 14 -> 0 of 100 never declare lock (lock_us
  12.88 to 13.81 us). With the redesigned comparator's edges (docs/notes/lockcmp-window.md, since taken out; +-102.5 mV at fast through the same
  held line: -13.99 / +3.28 ps): 0 of 100 (12.88 to 14.16 us). typ and slow, the same way: 0 of
  100 each (slow 14.15 to 17.62 us; typ 12.92 to 26.04 us, against 12.95 to 18.78 us before: sample
  88, 17.57 us before, now 26.04 at one divider start phase, 22.5 cycles of `nossclk_model trace
  --params` on its draw, where the helper loop hands over to the sub-sampling loop at -38 MHz six
  times, each sent back by the frequency gate, before the seventh hand-over at 0 MHz).
- `bash benches/logic.sh`: 108 cases, 0 -> 2 failures (lol_kicks_slow, lol_offsets_slow), listed
  misses 26 -> 25. Out of the misses (pass now): typ 7 MHz for 300 ns (two slips, raised in the
  kick now), slow 7 MHz for 100 ns (no slip; raised after its end before, when it rang out of the
  window past +-13.4 ps; the edges now stand at -15.8 / +16.4 ps). Into them: fast 5 MHz for 300
  ns (one slip from 0.125 us, raised 8 ns after the end: LOL_CNT 56 needs 28 reads all out, 0.37
  us at fast, as the listed 4 MHz for 300 ns: the score's own latency, the class of the listed
  misses; model/bench.cpp, miss_fast). Failing, not listed (a loss the logic does not see): slow
  -4 MHz for 500 ns and 1 us (one slip, never raised), -5 MHz for 500 ns (two, raised 48 ns after
  the end), -7 MHz for 500 ns and 1 us (4 and 8 slips, never raised); slow offsets of 10 us at -4,
  -7, -10 MHz (1, 176, 218 slips, never raised) and +4 MHz (slips after its end, never raised).

**Still open** (the design, not the model). At slow the window's thresholds stand at 0.83 and 0.88
of the held peak (105 mV): in a beat 66 % of the reads fall inside, so the score rises 0.03 half
reads a read, and each excursion out of the window lasts about 2 reads at 7 MHz, under the
excursion chain's debounce of 3 (rtl/nossclk_lockdet.sv): neither sees the slip. With the present
comparator's edges at slow (+-87.5 mV through CI's held line, -11.98 / +14.09 ps) the share is 0.63
and still -7 MHz for 10 us slips 176 cycles and raises loss of lock only 0.81 us after its end
(`nossclk_model logic` on copies with those edges, before 5 MHz for 300 ns was listed: 3 failures,
slow's two and fast's kick table, with that kick and -7 MHz for 100 ns, no slip, raised 0.23 us
after its end). A window under about 0.7 of the
held peak at slow, or a score and debounce that read two-read excursions, is needed; the lock
reading bounds the window from below (docs/notes/lockcmp-window.md, the window's size).

**Runs.** `make test`; `bash benches/logic.sh`; `build/model/nossclk_model run --params
tests/cases/model/params_C.txt`; the draws were a script in build/ (not kept) doing what
benches/sweeps.sh's draws part does, on the copies, one `nossclk_model run` a draw.
