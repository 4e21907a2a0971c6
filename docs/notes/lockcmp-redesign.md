# lockcmp: 78 devices for a window comparator, and a 478-line bench

**Seen.** The lock comparator took 78 devices of the whole loop deck, whose cost goes with its
device count (docs/notes/loop-cost.md); a 20 ns loop pass without it and the helper pump ran in
157 core-s against 212. Its bench was 478 lines, 320 of them a PWL staircase.

**Cause.** sp and sn (held at 0.25 to 0.30 V) are too low for NMOS comparator inputs, so each went
through a PMOS follower, two resistor taps (one shifted by a cascoded sink, one matched and
unshifted), into two NMOS StrongARMs with input buffers, a set/reset latch and a two-inverter
delay before and after an RC.

**Fix** (circuits/lockcmp.spice, 46 transistors, 4 rppd, 3 cap_cmim): two PMOS-input StrongARMs,
each with a second input pair on the taps vrp/vrn of an rppd divider across vdd; the one whose
inputs sum lower wins, so comparator A trips when v(sp) - v(sn) > vrp - vrn and B (inputs
swapped) when v(sn) - v(sp) > vrp - vrn. The PMOS inputs take the held common mode directly; the
window is a resistor ratio times vdd; the outputs rest low and feed the same set/reset latch
without buffers; one inverter before and two after the RC. The bench's staircase is a formula
(a B-source of floor() of time, benches/lockcmp.sp, 157 lines).

What it gives up, bench lockcmp (`signoff sim signoff/nossclk.toml lockcmp --corner C --out
build/signoff/loop-lockcmp-C`, schematic, 3u x 3u reference capacitors):
- the window moves with the held common mode, since only the reference pair sits at 0.28 V:
  -97.5/+102.5 mV at 0.28 V and +-82.5 mV at 0.2 V (typ; slow and fast alike), and no decision
  at 0.6 V (win_lo_mv_cm600 = -999: the input pair has no gate drive left), against 100 +- 8 mV
  from 0.2 to 0.5 V before. The sampler holds at 0.25 to 0.30 V.
- kickback on sp/sn: kick_mv 28 / 22 / 35 (typ / slow / fast), from 2 mV behind the followers.
  It comes about 1 ns after the hold edge, after the pump's pulse, and sp/sn are reacquired in
  the next tracking phase, so it reaches no charge of the loop; the followers cost 20 devices.
- at fast, one decision in the sweep at 0.28 V (105 mV read inside) and one at 0.2 V (90 mV)
  came out wrong, within 10 mV of the window's edge (win_errors 1): the kickback settles on the
  bench's 2 kohm and 40 fF while the comparator decides.
Power 69 / 60 / 82 uW (213 / 173 / 272 before); input load 1.5 fF a side (4.9 before).

**Run.** `signoff sim signoff/nossclk.toml lockcmp --corner typ` (and slow, fast).

Tried: 5.2u x 5.2u reference capacitors (about the bench's 40 fF on sp/sn, so that both pairs
take the same kick): the window widened to -112.5/+117.5 mV at typ and 117.5 at fast, and the
fast corner's wrong decision stayed (win_errors 1); the 3u x 3u capacitors are kept.

**Later.** The window's move with the common mode and the wrong decisions at fast were met by a
PMOS preamp with a current-source tail for each pair into an NMOS latch (53 transistors, 5 rppd,
3 cap_cmim), which cost the loop's lock pass 24 to 31 % more CPU and was taken out again; the
comparator in the tree is this note's: docs/notes/lockcmp-window.md.
