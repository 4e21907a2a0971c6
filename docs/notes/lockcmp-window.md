# lockcmp: a window that moved with the held common mode, a wrong decision at fast, and its size

**Seen.** Bench lockcmp on the comparator of docs/notes/lockcmp-redesign.md (`signoff sim
signoff/nossclk.toml lockcmp --corner C --out build/lc0_C`, schematic, commit a422b26):

| corner | window at 0.28 V (mV) | at 0.2 V | at 0.6 V | win_errors (0.28 / 0.2 V) | kick_mv | cin_ff | power (uW) |
|---|---|---|---|---|---|---|---|
| typ | -97.5 / +102.5 | +-82.5 | no decision | 0 / 0 | 28.0 | 1.493 | 69.1 |
| slow | -97.5 / +102.5 | +-82.5 | no decision | 0 / 0 | 21.7 | 1.448 | 59.7 |
| fast | -97.5 / +97.5 | +-82.5 | no decision | 1 / 1 | 35.2 | 1.544 | 82.1 |

With 6 mismatch samples at typ (`... --corner typ --samples 6 -j 2`) the edges spread from -127.5
to -87.5 and +87.5 to +127.5 mV (sigma 14 and 17 mV), and one sample at 0.28 V and two at 0.2 V
made a wrong decision.

**Cause.**
- Common mode: both input pairs of a StrongARM shared one switched tail. The pair with the lower
  gates takes more of its current and so more gain: at 0.2 V the input pair outweighs the
  reference pair (at 0.28 V) and the window narrows; from about 0.5 V the input pair has no gate
  drive left.
- Fast decisions: in a debug copy of the bench at fast (nodes of both comparators saved), vrp - vrn
  stood at 104 mV at rest but at 116 to 129 mV during the decision, by a different amount from one
  cycle to the next: the tail's 0.6 V rise at the start of evaluation kicks both pairs' gates, and
  the references (13.5 fF behind 19 to 24 kohm) recover far more slowly than sp/sn (40 fF behind
  2 kohm). The decision 7.5 mV outside the edge (105 mV read inside) is that moving reference.

**Attempts** (dev copies of the bench outside signoff, same deck and header; figures at 0.28 V
unless said).
1. Each pair its own tail, a PMOS current source from one diode-and-rppd bias, in the StrongARM:
   the pairs carry equal currents whatever their gate levels. The kick fell to 4.5 to 10 mV (the
   tail no longer jumps at the start), the input load to 1.39 to 1.50 fF, and 0.6 V decided. But
   the window went the other way with the common mode: +-137.5 mV at 0.2 V, 120 at 0.28, 102.5 at
   0.6 (fast), and at typ decisions near the edges came after 0.7 of the cycle (win_errors 1 to 2).
   The latch's supply in a StrongARM is the tail node, vcm + Vsg, about 0.75 V at 0.2 V: the
   latch's internal nodes rise to it, the input pair leaves saturation while the reference pair
   does not, and the PMOS-on-NMOS latch has little headroom to regenerate.
2. A PMOS preamp with those two tails into an NMOS StrongARM latch on the full vdd (the preamp's
   drains only need to reach the latch's NMOS threshold, with the input pair still saturated at
   0.2 V). Window within 5 mV from 0.2 to 0.28 V at every corner, win_errors 0 at typ and fast;
   at slow the evaluation started about 1.15 ns after the hold edge, and with 8u tails decisions
   near the edges came after 0.7 of the cycle (win_errors 1 at each common mode). More tail
   current (bias rppd 0.5u x 150u to 180u, not 200u to 270u) and 10u x 10u on vbp fixed slow; an RC of 30u (earlier evaluation) moved the end of evaluation, where the
   preamp's reset kicks sp/sn, to 0.69 of the cycle at fast, inside the bench's kick reading (to
   0.74 of the cycle): kick_mv 37.7. The RC went back to 40 to 45u.
3. The reference capacitors: with 3u x 3u to gnd, vrp - vrn still rose by 10 to 15 mV during
   evaluation, and 6u x 6u to gnd read the window 10 mV wider; one capacitor across vrp-vrn
   (4u x 4u and 7u x 7u alike) read it 10 mV narrower than 3u x 3u to gnd at every common mode,
   one device fewer (the rise during evaluation stays: what sets the window's 8 % shortfall under
   the divider is not found).
4. Clock: the inverter before the RC dropped (the RC fed from clk), its first inverter at 2u / 2u:
   at 4u / 2u its high threshold ended the evaluation at 0.72 of the cycle at fast (kick_mv 25).
   Without the vbp capacitor: late decisions at slow (win_errors 1 to 2). Tails 6u/0.3u, not 8u:
   input load 1.53 fF at fast, not 1.57.
5. The set/reset latch's stack order: with tab above tbb (and kab above kbb) the block runs'
   lock-window deck (benches/char/lockwin.sp, rebuilt outside signoff at each corner's held common
   mode) read -80 mV outside at slow, below its sweep's first step, where benches/blockruns.sh
   stops; the two comparators' outputs see unequal loads in the stacks. The swapped order reads a
   symmetric window at all three corners.
6. Divider 167u / 20u / 44u read +-97.5 mV at typ in the lock-window deck (+-92.5 before); 19u
   brings it back (below).

**Result** (circuits/lockcmp.spice; `signoff sim signoff/nossclk.toml lockcmp --corner C --out
build/lc2_C`, schematic; the bench now also sweeps 0.4 V):

| corner | 0.28 V (mV) | 0.2 V | 0.4 V | 0.6 V | win_errors | kick_mv | cin_ff | power (uW) |
|---|---|---|---|---|---|---|---|---|
| typ | -87.5 / +92.5 | -87.5 / +97.5 | -87.5 / +97.5 | -107.5 / +112.5 | 0 | 6.96 | 1.485 | 73.4 |
| slow | -82.5 / +87.5 | -82.5 / +92.5 | -82.5 / +87.5 | -122.5 / +127.5 | 0 | 5.87 | 1.446 | 63.1 |
| fast | -92.5 / +97.5 | -97.5 / +102.5 | -92.5 / +102.5 | -102.5 / +112.5 | 0 | 8.09 | 1.529 | 90.6 |

win_errors is 0 at every corner and common mode. 6 mismatch samples at typ (`... --samples 6 -j 2
--out build/lc2_mm_typ`): edges -97.5 to -72.5 and +92.5 to +127.5 mV (sigma 9.2 and 11.4 mV),
win_errors 0. Devices 53 transistors, 5 rppd, 3 cap_cmim (61; 53 before): about 1.3 % more of the
loop deck (docs/notes/loop-cost.md: 162 devices were 55 of 212 core-s of a 20 ns pass).

Still open: above 0.5 V the tails' current sources run out of headroom (vcm + Vsg + their saturation
voltage, 0.1 V or more, against vdd less the switch's drop), and the window widens at 0.6 V by 13 to 22 % at
fast and typ and 47 % at slow (decisions still right); a PMOS input cannot decide at 0.8 V at
1.14 V, and an NMOS path beside it would double the comparators. The sampler holds 0.227 to 0.252 V
at the pulse in CI's 10 samples a corner (sp_cm_v, sspd bench, extracted; 0.224 at slow on the
schematic) and its divider sets
0.21 vdd (circuits/sampler.spice); docs/interfaces.md still says 0.2 to 0.8 V for sp/sn. The
power is 6 to 10 % higher. The comparators decide 1.0 to 1.4 ns after the hold edge at 200 mV
(later near the edges); the model takes 1.1 ns (DECIDE_S). With the sampler and pump (`signoff sim
signoff/nossclk.toml sspd --corner C --schematic --samples 0`, the earlier cut in a copy of commit
a422b26 beside it) the static error moved +0.02 / -0.12 / +0.02 ps (typ / slow / fast: 4.17,
2.19, -5.61 ps) and kss -0.6 / -0.9 / -0.4 %; sp_cm_v read 0.224 to 0.246 V; the tank's load
(sspd_load, typ, schematic) 22.694 fF held and 22.602 tracking, as before to 0.001 fF. sspd_spur
and the loop bench were not rerun.

**The window's size.** The comparator reads the held difference after the pulse. From the block
runs of CI's model bench (kss_cycles.txt, cycles within 6 ps): it falls 7.94 / 6.71 / 11.87 mV a ps
(typ / slow / fast) and is zero at -2.6 / +1.1 / -5.4 ps of phase error, so the held sine's peak
is 126 / 105 / 193 mV (slope over 2 pi fvco).
- Lock: at the settled phase the comparator reads the held difference at which the pump's charge
  is zero. CI's 10 sspd samples a corner (sspd_held.txt, at the zero) give it falling with the
  sample's static error at -8.6 / -5.4 / -12.3 mV a ps (r -0.98 / -0.91 / -0.91): the spread is
  the pump's offset, not the sampler's. Carried to the 100 zeros of docs/sweeps/mismatch.md (and
  the block runs' mid-to-after-pulse shift), the reading at lock spans -87 to +34, -56 to +3 and
  -49 to +47 mV: inside +-92.5 / 87.5 / 102.5, with 5.5 mV to spare at typ's worst.
- Loss of lock: in a loss the held difference sweeps the sine, and the logic's score rises by
  2 - 3 p a read on average (+2 out, -1 in: docs/notes/logic-lol-score.md), p the share of reads
  inside, p = (2/pi) asin(W / peak). At slow, W = 90 mV (the earlier window) gives p = 0.66 and a
  drift of +0.02 a read, next to none; 87.5 mV gives +0.11, typ +0.43, fast +0.93.
- So the window is bounded below by typ's lock reading (about 90 mV with the loop's ripple) and
  above by slow's score (under 90 mV): about 90 mV at the sampler's common mode, an rppd ratio
  times vdd (so 5 % narrower at slow, wider at fast), where it was. The comparator's own offset
  (sigma about 10 mV at typ, 6 samples) and the pump's offset (the static error's spread) do not
  fit in that room; the static error is row static_phase_error.

**The model's lock window.** The block runs' lock-window deck, rebuilt outside signoff around each
comparator (edges read as benches/blockruns.sh reads them), gives the earlier cut's edges exactly
as CI's run (+-92.5, -87.5 / +92.5, -92.5 / +97.5 mV) and the new one's +-92.5, +-87.5, +-102.5:
lock_window_s 11.64 / 13.03 / 8.64 ps (was 11.64 / 13.41 / 8.01). The 100 draws at fast, each made
as benches/sweeps.sh makes it from CI's fast params.txt and docs/sweeps/mismatch.md's static
errors (kss not scaled: the record holds no per-sample kss; with 8.01 ps the same three draws fail
as in docs/sweeps/draws.md), `nossclk_model run`: with 8.64 ps 2 of 100 never declare lock (38 and
46, static error -9.36 and -8.82 ps); 84 now locks. slow with 13.03 ps: 0 of 100 fail.

The width is not the cause. The model decides ss_win = |sin theta| > sin(2 pi f lock_window_s),
with theta from zero phase error, but the comparator's window is centred where the held
difference is zero, -5.4 ps at fast, and the draws' sampler-side spread moves that centre little
(CI's 10 sspd samples at fast put it within -3.4 to -4.9 ps at the pulse, while their
zeros spread from -3.9 to -7.0 ps). With each draw's zero moved
a further +5.36 ps (the loop then settles where the comparator would read it against a window
about zero), 0 of 100 fail at fast; so do typ (+2.7 ps) and slow (-1.0 ps). And the model's
sin(2 pi f W) stands for the comparator's W / peak: at slow sin(0.84) = 0.74 against 0.84, so the
model reads 53 % of a loss's reads inside where the comparator reads 63 %. Both are the model's
(model/loop.cpp, benches/blockruns.sh's lock_window_s: the two edges are measured, and only their
mean reaches the model).

The model now takes both edges and the held zero, and compares the held sine with the thresholds:
docs/notes/model-lock-window-edges.md (0 of 100 draws at fast fail to declare lock there).

**Runs.** `signoff sim signoff/nossclk.toml lockcmp --corner typ --out build/lc2_typ` (and slow,
fast); `--samples 6 -j 2` for mismatch. The lock-window decks and the draws were scripts in build/
(not kept): the deck is benches/char/lockwin.sp with circuits/refbuf.spice and the comparator at
the held common mode of CI's run; the draws use CI's params.txt with lock_window_s edited.

## Taken out again: its cost in the loop deck

**Seen.** In CI's clean-clone run of commit 27218d8, with this comparator in the tree, the loop
bench's lock pass took 1463 s of CPU at typ and 1351 s at slow, against 1118 and 1091 s in CI's
run of commit 575c2ff with the comparator before (lock.time of each run's loop folder; the passes
and presets otherwise the same): 31 % and 24 % more, where the device count had suggested about
1.3 % (docs/notes/loop-cost.md). At fast the pass's operating point failed with KLU
(docs/notes/loop-operating-point.md, its last section). With fast's pass as much slower, the spec
group would run past CI's aims of 45 minutes and 250 core-minutes (that run's spec group took
1873 s with fast's lock pass stopped at its operating point).

**Cause.** Not separated in a run: the NMOS latches on the full supply regenerate each reference
cycle from a preamp's small output, and their fast edges take the whole top's time step down
around each decision; the old comparator's PMOS StrongARMs resolved on smaller swings.

**Fix.** circuits/lockcmp.spice and benches/lockcmp.sp are back to the comparator before this
note (commit f8595fa's); the rows lockcmp_common_mode and lockcmp_fast_decision are open again with
that comparator's figures. A redesign that keeps this one's window must be costed in the loop deck
first. The model's window (docs/notes/model-lock-window-edges.md) takes whichever comparator the
block runs measure.
