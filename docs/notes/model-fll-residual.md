# Cold lock: the helper loop can leave a few MHz, which the sub-sampling loop pulls in slowly

Seen: a cold start in the model at the slow corner's hand-made params with the reference moved to
312.5 MHz (model/bench.cpp cold_start, a development sweep of fref 306.25 to 318.75 MHz in
1.25 MHz steps at typ, slow and fast, rtl of 4d3e9ab): 21.3 us to lock against the row's 20 us;
every other point of the sweep locked in 12.6 to 17.0 us. Traced: the search ended at 8.8 us, the
helper loop ran its FLL_WAIT (16 x 16 clk cycles, to 12.1 us) and left the oscillator 5.8 MHz low,
and the sub-sampling loop took 9.2 us more to pull that in before ss_win stayed low.
Then, on the block figures of CI's run at commit 0c44660 (tests/cases/model/params_CORNER.txt),
`build/model/nossclk_model run --params tests/cases/model/params_CORNER.txt` (rtl of 55539a0) gave
lock_us 19.56 (typ), 20.65 (slow) and 27.0 (fast): the row cold_lock missed at slow and fast
(loop model).

## Where the time went (rtl of 55539a0, loop model)
`build/model/nossclk_model trace --params tests/cases/model/params_CORNER.txt` (a design aid added
for this, model/README.md) lists each start phase's sequencer periods. Per corner, for the 17
divider start phases:

| corner | search (release to FLL) | FLL | SS that locks | SS that gives up, then FLL and SS again | worst |
|---|---|---|---|---|---|
| typ | 8.83 us | 3.30 us (to 12.13) | 0.4 to 0.6 us (2 phases) | 3.28 + 3.30 + 0.5 to 0.9 us (15 phases) | 19.56 us |
| slow | 10.42 us (a fifth window: band 0) | 3.24 us (to 13.66) | 0.4 to 1.1 us (11 phases) | 3.21 + 3.24 + 0.4 to 0.5 us (6 phases) | 20.65 us |
| fast | 9.01 us | 3.37 us (to 12.38) | 0.7 to 2.7 us (12 phases) | once (4 phases, to 20.6 us) or twice (1 phase, 27.0 us) | 27.02 us |

The frequency error where FLL ended (from ctl, loop model): -8.7 to +3.3 MHz at typ, -12.0 to
+5.3 at slow, -8.3 to +10.9 at fast. SS locked from +2.5 to +9.0 MHz at typ but not from -2.3;
from -3.6 to +5.3 at slow but not from -5.1 (near -3.2 in some phases and not in one: the figure is
ctl at one sample and carries the filter's ripple); from -8.3 to +4.4 at fast but not from +4.7.
`--series 16` (typ) shows the helper's work: from +36 MHz at the search's end (the band at hold_v)
it is at -5.0 MHz within 1 us (9.8 us) and then idle for the remaining 2.3 us of FLL_WAIT; in SS
the frequency then walked away, to -21 MHz in 3.3 us.

Cause: two things together.
- The helper PFD's dead zone covers the whole reference period (1.658 + 1.669 ns against
  3.2 ns at typ), and the three-state PFD keeps its pairing, so from one correction to the next
  the divided edge must drift through a whole period: 32 / df, 6.4 us at 5 MHz. The helper brings
  the frequency in within about 1 us and then leaves what its last correction left, a few MHz of
  either sign, for microseconds ("A Low Noise Sub-Sampling PLL ...", Section III-D: the FLL brings
  the frequency in, then rests). A longer FLL_WAIT does not help by itself.
- The detector's offset (ioff: -4.1 uA at ctl 0.5 V at typ and slow, +4.1 uA at fast, against
  kss of 8 to 10 uA/rad) gives a mean current while the held error beats, which drifts the
  frequency one way at several MHz/us (down at typ and slow, up at fast). A residual on the other
  side is carried to zero by that drift and captured; one on the same side is pulled in only if
  it is within about 2 to 4 MHz, otherwise the drift carries it away. In SS the helper is off, so
  nothing brings it back until SS gives up (3.3 us) and FLL runs again.

## Attempts (loop model; each on the three params files of CI's run; worst of 17 phases)
Each figure is `worst_lock_us` of `build/model/nossclk_model trace --params
tests/cases/model/params_CORNER.txt` (with the options given) on the tree with the change made
and `make -C model` run, typ / slow / fast, at each corner's own reference unless said;
`trace` gives the same worst as `run`'s lock_us.
1. FLL_WAIT alone, written through the register (`trace --reg 7=N`), rtl of 55539a0: N = 1, 2, 4
   gave no lock at typ and slow; 8: 25.96 / 56.29 / 28.28 us (typ / slow / fast); 12: 17.96 /
   24.61 / 24.54; 16: 19.56 / 20.65 / 27.02; 24: 22.61 / 23.97 / 31.67. No value meets the row.
2. ss_en high in FLL as well (nossclk_seq: `ss_en` also in ST_FLL; before only after a loss of
   lock), FLL still of fixed length: 19.14 / 20.54 / 19.53. The sub-sampling loop now captures
   during FLL where it can, but FLL runs its whole time and, when it ends on the wrong side, SS
   gives up as before.
3. As 2, and FLL ends for SS once ss_win has been low for LOCK_CNT cycles (a capture):
   18.81 / 20.54 / 18.58; with FLL_WAIT 64 (x 16 cycles): 22.61 / 16.21 / 17.80. Traced (typ,
   `--series 4.5`): the frequency is locked at +0.36 MHz but ss_win never falls: the helper holds
   the phase just outside its dead zone against the sub-sampling loop, the balance of
   docs/notes/model-fll-ss-deadlock.md, until FLL_WAIT ends.
4. As 3, and FLL also ends once ss_win has been high for NEAR_CNT = 32 cycles (the held error beats
   slower than about 1 MHz, or the deadlock of 3): with FLL_WAIT 64 x 16, SS_EXTRA 224: 15.22 /
   16.21 / 17.80. With acquisition code 15 (`--reg 2=15`) over the reference range (`--fref`,
   306.25 to 318.75 MHz by 1.25 MHz, each corner's blocks) the worst was 15.8 (typ), 17.0 (slow)
   and 19.5 us (fast).
5. SS_EXTRA (the SS give-up time beyond LOCK_CNT) x NEAR_CNT x FLL_WAIT, acquisition code 15
   (a development script, not committed: rtl parameters edited, the model rebuilt, the reference
   sweep of 4 run each time): SS_EXTRA 64 / NEAR_CNT 32 / FLL_WAIT 64 x 16 gave 15.19 /
   16.09 / 16.23 at the corners' own reference and at most 15.4 / 17.9 / 19.5 us over the range
   (21.1 at fast with FLL_WAIT 32 x 16);
   SS_EXTRA 224 was worse over the range (up to 22.6 us at typ with NEAR_CNT 16); NEAR_CNT 16 was
   no better. The shorter SS costs little when FLL ends on an aliased ss_win: it is read once a
   clk cycle, every fourth decision, so near df = n fref/8 (39 MHz) its samples can stay alike
   and FLL ends too early (seen at fast, fref 311.25 MHz, phase 2.5: FLL ended at -39.3 MHz).
6. LOCK_CNT 16 or 24 (`--reg 3=N`) on 5: phases without lock at slow over the range (at 310, 313.75
   and 318.75 MHz with 16); kept at 32.
7. The acquisition code (`--reg 2=C`) on the final logic: 15.08 / 16.54 / 17.56 us at code 12,
   14.92 / 16.47 / 17.64 at 13, 15.22 / 16.21 / 17.80 at 14, 15.19 / 16.09 / 16.23 at 15. 15 is
   better at fast, but the reset test (tests/reset/tb_reset.sv) holds PTRIM_OVR's reset value 14,
   so 14 is kept.
8. The search's first settle (FIRST_SETTLE of nossclk_search) at 64 or 96 cycles instead of 128:
   it saves 0.8 or 0.4 us, but over the reference range the search picks another band at typ
   (317.5 MHz) and slow (315 MHz), and at fast with 96 (313.75 MHz); kept at 128. A window of
   W = 64 (SEARCH_LOG2W 6) saves 3.3 us but picks at fast, for two phases, a band that is still
   6.6 MHz fast at ctl 0 V (no lock), and moves fast's trim to code 8 (pm 54.2 deg); kept at 7.

Fix (rtl/nossclk_seq.sv, rtl/nossclk_lockdet.sv, rtl/nossclk_ctrl.sv, rtl/nossclk_regs.sv,
rtl/README.md; unit cases top_fll_ends_on_capture, top_fll_ends_near, top_fll_wait_bound and the
changed top_ss_timeout in tests/rtl/tb_units.sv): FLL runs with ss_en high and ends, for SS, on
ss_win low for CAPTURE_CNT = 32 clk cycles, or high for NEAR_CNT = 32, or after FLL_WAIT x 64 clk
cycles (the register keeps its reset value 16, now 1024 cycles, 13 us); SS gives up after LOCK_CNT
+ 64 clk cycles (SS_EXTRA 64). The helper is still off in SS, so the deadlock cannot hold the lock
off, and lock is still counted with fll_en low.
Result, `build/model/nossclk_model run --params tests/cases/model/params_CORNER.txt` (loop model,
commit of this note): lock_us 15.22 (typ), 16.21 (slow), 17.80 (fast); lock_best_us 12.41, 12.30,
10.52; bank 6, 0, 14 and trim codes 8, 8, 9 as before, so bw_mhz 3.185 / 4.523 / 2.573 and
pm_deg 59.19 / 58.28 / 55.19 are unchanged. Over the reference range (`trace --fref`, 17 phases at
each of 11 references): at most 15.5 us (typ), 17.0 (slow), 18.5 (fast), with no lock at fast at
311.25, 313.75 and 316.25 MHz, as with the rtl of 55539a0: there the frequency locks but the
static error stays outside the lock window (7.1 ps at fast), so ss_win never falls.

Open: the aim of 15 us is not reached (15.2 us at typ, 16.2 at slow, 17.8 at fast). What is left is the search (8.8 to 10.4 us) and, when
the helper's residual lies on the side the offset drives away, the drift through the whole dead
zone to its next correction (up to about 4.5 us at fast). For the circuits' owners (model figures
on copies of the params files in a scratch folder, the final logic, worst of 17 phases):
- dead zones of 1.4 ns each (instead of 1.66 to 1.68): 14.38 / 16.21 / 16.16 us; 1.2 ns each:
  14.09 / 16.42 / 15.76 us (the rtl of 55539a0 on the same: 19.64 / 20.66 / 33.55 and 19.53 /
  20.71 / 33.6);
- the helper's current halved: 14.93 / 17.44 / 17.56 us (rtl of 55539a0: 20.31 / 21.06 / 27.34);
- the detector's offset (ioff) is what drives a residual away: a smaller zero offset of the
  detector would widen the pull-in on that side.
Fast's phase margin: fast's fit lands on the table entry that gives code 9 (2.57 MHz, 55.2 deg);
`build/model/nossclk_model trim --params tests/cases/model/params_fast.txt` reads 2.77 MHz and
56.2 deg at code 10 and 3.00 MHz and 57.1 deg at code 11. Not changed here: the table entry is
shared with references and corners that land on the same index, which the trim-table run would
have to show keep their rows first.
Run: `make -C model && for c in typ slow fast; do build/model/nossclk_model run --params
tests/cases/model/params_$c.txt; done` (lock_us), and `build/model/nossclk_model trace --params
tests/cases/model/params_fast.txt` for the periods per phase.

Later: on the block runs of the tree with the pump's output mirrors at 5 units (recorded in
tests/cases/model/params_*.txt) and the trim table of that tree, lock_us reads 13.01 (typ), 15.01
(slow) and 13.55 us (fast), and `trace --fref F` at 306.25, 308.75, 311.25, 313.75, 316.25 and
318.75 MHz finds a lock at every corner and reference, worst 16.97 us (slow at 306.25 MHz); the
fast corner's references without lock are gone with the detector's larger gain.
