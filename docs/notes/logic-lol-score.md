# logic: loss of lock fired on kicks the loop absorbs, and missed losses the loop holds again after

The rule a PLL designer reads loss of lock by: raised while the disturbance lasts for any true loss
(the loop slipping cycles), never for a kick that the loop absorbs without a cycle slip. The
comparator's ss_win is the only phase the logic has in lock (the helper dividers are off there, so
fb_clk is too).

## Attempt 1: a score of reads out of the window (kept)

Seen: with LOL_CNT 4 (clk cycles of ss_win high in a row, read every fourth decision), a
frequency kick of the oscillator of 1 MHz for 100 ns at fast and 3 MHz for 100 ns at typ raised
loss of lock, and sent the loop back to FLL, although the loop rides them with no cycle slip.
`build/model/nossclk_model kick --params tests/cases/model/params_C.txt --df-mhz D ... [--dur-ns T]`
(model; LOL_CNT 255 written so that the logic does not answer, the kick command's reading then; the
reads are ss_win at each clk rising edge, from the kick's start to 3 us after its end) printed, in
clk cycles of ss_win high in a row / half reads of the score below:

| kick | typ | slow | fast | slips |
|---|---|---|---|---|
| 1 MHz, 100 ns | 0 / 0 | 0 / 0 | 8 / 16 | 0 |
| 3 MHz, 100 ns | 7 / 14 | 1 / 2 | 12 / 24 | 0 |
| 5 MHz, 100 ns | 13 / 41 | 9 / 18 | 17 / 34 | 0 |
| 3 MHz, 3 us | 33 / 66 | 31 / 62 | 30 / 60 | 0 |
| 4 MHz, 3 us | 35 / 115 | 30 / 103 | 32 / 142 | -2 / -3 / 2 |
| 20 MHz, 3 us | 31 / 294 | 5 / 170 | 14 / 564 | 53 / 37 / 167 |

(3 MHz held 0.3 us: 25 in a row and a score of 84 at typ, the largest of any absorbed kick.) A
step of 3 MHz is the largest that no corner slips on; from 4 MHz the loop slips cycles. And in
a true loss, a 10 us offset of 10 to 300 MHz either way (`kick --dur-ns 10000`, 11 offsets a
corner), the longest run of highs was under the 33 that the 3 MHz step needs for 10 of 11
offsets at typ and at slow and 6 of 11 at fast, and only 2 to 5 reads for 7 of 11 at slow. So no
LOL_CNT of consecutive highs rides the 3 MHz step and still sees those losses.

Cause: two. The threshold was far under the loop's own excursions at every corner (fast holds a
5.1 ps static error in a window of 6.8 ps, so 0.5 MHz for 100 ns already takes it out for 6
reads). And a run of highs is the wrong reading of a comparator read at every fourth decision:
in a loss the beat aliases, and reads in the window (near the zero and near the half cycle, where
|sin| is small too) break every run.

Fix: rtl/nossclk_lockdet.sv reads ss_win as a score, +2 for each read out of the window and -1
for each read in it, floored at 0 (9 bits, in half reads); a loss at 2 x LOL_CNT. LOL_CNT reads
out in a row still declare it; so does any stretch with more than a third of its reads out.
rtl/nossclk_regs.sv resets LOL_CNT to 56 (a score of 112, 1.33 times the largest absorbed score,
84 at typ; 56 solid reads, 0.72 us). With the logic answering (`kick --lol-cnt 56 --dur-ns 10000`),
a 10 us offset of 10 to 300 MHz either way raised loss of lock 1.5 to 1.8 us into it at typ, 3.0
to 4.9 us at slow and 1.2 to 1.4 us at fast. The logic bench has, at every corner, a case that
must ride (lol_rides_kicks_typ/slow/fast: 3 MHz and 5 MHz for 100 ns at typ and slow, 1 and 5 MHz
at fast, and a 3 MHz step held 3 us) and one that must raise (lol_on_loss_typ/slow/fast: 20 MHz
held 8 us: raised 1.77 / 3.81 / 1.29 us into it, then relocked on the same band); lol_cnt_register
(5 MHz for 100 ns: LOL_CNT 8 declares it, the reset value rides it); the unit bench's
top_lol_score (out 2 reads in 3, never more than 2 in a row: a loss within 115 cycles; out 1 in 3
for 1500 cycles: none).
Left open then: at fast a 10 us offset of -10 MHz and of +300 MHz, and at typ +5 MHz, raised loss
of lock only 1.2 to 1.5 us after the offset ended, and at slow +5 and +7 MHz never did. These
figures are model figures on the block runs of tests/cases/model/ (schematic, the older cell),
not of the drawn cell's extraction.

## Attempt 2: the loop's own answer as the reference, and an excursion chain beside the score (kept)

Seen: the figures of attempt 1 let the logic answer (a loss sends the loop to FLL, which changes
what follows) and counted the slips from the kick's start to 3 us after its end, so they did not
say whether the loop slipped during the offset or only after it (the offset's end is a step back
of the same size). `nossclk_model kick` now holds the logic's outputs from the kick on
(Loop::hold_controls: the logic reads ss_win and gives its verdict, the lol pin, while the loop
keeps its controls and gives its own answer), counts the slips during the offset and after it and
the time of the first of each, and writes each read with --trace. The kick table, on CI's block
runs of commit 575c2ff (the drawn cell extracted; copied by tests/cases/model/snapshot.sh into
tests/cases/model/params_{typ,slow,fast}.txt): kicks of +-1, 2, 3, 4, 5, 7 MHz for 50, 100,
200, 300, 500, 1000 ns and of +-1, 2, 3, 3.5 MHz for 3 us (80 a corner), and offsets of +-2, 3,
3.5, 4, 5, 7, 10, 15, 20, 30, 39, 50, 78, 100, 156, 200, 300 MHz for 10 us (34 a corner; 39, 78
and 156 MHz near fref / 8, / 4, / 2, where the reads alias). With the score alone (attempt 1,
rtl/nossclk_lockdet.sv of commit a422b26, LOL_CNT 56):

| corner | offsets that slip: raised in the offset | kicks that slip: in / after its end / never | no slip: raised | slips after the end only: raised |
|---|---|---|---|---|
| typ | 25 of 28 | 0 / 1 / 20 of 21 | 0 of 59 | 2 of 6 |
| slow | 22 of 26 | 0 / 0 / 16 of 16 | 0 of 67 | 1 of 5 |
| fast | 25 of 27 | 1 / 4 / 13 of 18 | 0 of 58 | 11 of 11 |

The row's cases read differently with the slips split: at slow +5 MHz for 10 us the loop slips
no cycle in the offset (its error peaks at 24 ps, in the window again from 0.28 us), and slips
only after its end, on the step back; so does fast -5 MHz. At slow +7 and +10 MHz it slips 2 and
9 cycles, the last at 0.39 and 1.46 us, and holds the phase in the window from 0.74 and 1.74 us to
the offset's end; at fast +300 MHz (= 33 fref - 6.25 MHz) it pulls onto 33 fref, a harmonic lock
that the comparator reads in the window from 0.57 us on.

Cause: a cycle slip takes the held phase through the half cycle, where |sin| is small and the
comparator reads in the window, so one slip reads out, in (across the half cycle), out, in
(across zero), out: three excursions with gaps of 2 to 11 reads (the typ -4 MHz trace: out 9, in 7,
out 4, in 4, out 15), while every kick the loop absorbs reads as one excursion. A loop that slips
a few cycles and holds again keeps too few reads out for the score (which needs a third), and
once it holds, nothing is left to read.

Fix: rtl/nossclk_lockdet.sv adds an excursion chain beside the score: the window state debounced
(out after 3 reads out in a row, in after 2 in a row), the reads in the window since it last went
in (6 bits), and the returns out of the window after a gap of SLIP_GAP = 32 reads or less (2 bits;
a longer gap restarts the count); a loss at SLIP_CNT = 2 returns, the third excursion. The score
stays as it was for the fast beats, whose short runs the debounce merges. 11 flip-flops more (317
to 328; 2579 to 2640 cells in `make -C rtl synth`); routed (`signoff sim signoff/nossclk.toml pnr
--out build/dev/pnr1`, against CI's run of commit 575c2ff) 50023 um2 (48914; u_lockdet 4240, was
3190) in the same die, setup slack 0.651 / 1.991 ns at slow / fast (0.700 / 1.999), hold 0.275 /
0.116 ns (0.250 / 0.095), no route violation. With it (`nossclk_model kick --params
tests/cases/model/params_C.txt ...`, the same table):

| corner | offsets that slip: raised in the offset | kicks that slip: in / after its end / never | no slip: raised | slips after the end only: raised |
|---|---|---|---|---|
| typ | 28 of 28 | 12 / 4 / 5 of 21 | 0 of 59 | 6 of 6 |
| slow | 26 of 26 | 8 / 3 / 5 of 16 | 1 of 67 | 5 of 5 |
| fast | 27 of 27 | 10 / 7 / 1 of 18 | 0 of 58 | 11 of 11 |

The offsets rise 0.24 to 2.61 us into them at typ, 0.31 to 5.19 at slow and 0.27 to 1.57 at fast
(with the score alone, of those it raised: 1.52 to 2.61, 1.58 to 5.19, 1.12 to 1.60); the nine the
score missed rise 0.31 to 2.29 us in (slow +7 MHz at 0.50 us, +10 at 0.75, fast +300 at 0.39).
Over the 184 kicks and offsets with no slip at all the comparator stayed out for at most 35 reads
in a row (fast, 3 MHz for 500 ns) and scored at most 99 half reads (typ, 4 MHz for 300 ns), so
LOL_CNT 56 (112) is kept. The logic bench runs the whole table (cases lol_kicks_typ/slow/fast and
lol_offsets_typ/slow/fast on params_C.txt; benches/logic.sh, figure misses): a kick that slips in
it must raise loss of lock before its end, one that slips none must not, and after its end only if
the loop slips after it. The 26 kicks that break it are listed misses in model/bench.cpp (printed,
counted, no failure); the unit bench has the chain's cases (lockdet_*).

Still open (the row lol_slow_beat_losses):
- of the 55 kicks of 50 ns to 3 us that slip, 14 rise only after the kick's end (0.01 to 0.56 us
  after it) and 11 never; all are kicks of 100 to 300 ns with one or two slips. Read from the
  comparator alone, one slip near the kick's end looks like a kick that takes the phase near the
  half cycle and back: at slow, 7 MHz for 100 ns slips none (the error reaches 38 ps of the 49 ps
  half cycle, inside the window's part about the half cycle, then rings out on the other side to
  14.4 ps against a 13.4 ps window) and is raised 0.25 us after its end, the one kick without a
  slip that raises it.
- slow is slow on fast beats (up to 5.19 us: its window holds 55 % of the cycle's phases, so the
  score gains little per read).
- a harmonic lock is caught only by its pull-in; once held, ss_win cannot tell 33 fref from 32.
  A frequency check in lock (fb_clk counted against clk, as the search does) would tell, but it
  needs the helper dividers on in lock, which the specification shuts off there, and it asks for
  loss of lock from the sub-sampling path; not built.
- the kick model has no noise. A lock whose static error sits close to the window's edge would let
  noise make excursions of 3 reads out; the chain raises a loss at three of them in a row, the score
  only at a third of all reads out, so the chain is the more sensitive to such a lock (row
  static_phase_error: fast's errors reach -7 ps against an 8 ps window). Not measured.

Run: `build/model/nossclk_model kick --params tests/cases/model/params_slow.txt --df-mhz 7
--df-mhz 10 --dur-ns 10000` (and typ, fast; `--trace F` with one size for the reads), and
`signoff sim signoff/nossclk.toml logic --out build/dev/logic1` (cases 99, failures 0, misses 26).

## Attempt 3: excursions of two reads (kept)

Seen: with the model's comparator about the held zero (docs/notes/model-lock-window-edges.md),
`bash benches/logic.sh` failed 2 of 108 cases, lol_kicks_slow and lol_offsets_slow (25 listed
misses): at slow, 10 us offsets of -4, -7 and -10 MHz slipped 1, 176 and 218 cycles and never
raised loss of lock, +4 MHz slipped after its end and never raised it, and kicks of -4 MHz for 500
ns and 1 us (1 slip), -5 MHz for 500 ns (2, raised 48 ns after the end) and -7 MHz for 500 ns and
1 us (4 and 8) were raised late or never.

Cause: slow's thresholds stand at 0.83 to 0.88 of the held peak, so 66 % of a beat's reads fall
inside the window: the score gains 0.03 half reads a read, and each excursion out lasts about 2
reads (slow -7 MHz for 10 us: the longest run out is 2 reads, `nossclk_model kick --params
tests/cases/model/params_slow.txt --df-mhz -7 --dur-ns 10000`), under the chain's debounce of 3,
so the chain saw no excursion at all.

Fix: rtl/nossclk_lockdet.sv debounces an excursion's start over 2 reads out in a row (was 3); its
end stays at 2 reads in. The score, LOL_CNT 56, SLIP_GAP and SLIP_CNT are unchanged. With it
(model on tests/cases/model/params_{typ,slow,fast}.txt; `bash benches/logic.sh`, and `nossclk_model
kick --params ... --df-mhz D ... --dur-ns 10000` for the times):

| corner | offsets that slip: raised in the offset | kicks that slip: raised in the kick | no slip: raised | slips after the end only: raised |
|---|---|---|---|---|
| typ | 28 of 28 (0.18 to 3.36 us in) | 13 of 21 (13) | 0 of 59 | 6 of 6 |
| slow | 26 of 26 (0.30 to 7.95 us in) | 8 of 16 (3) | 0 of 67 | 5 of 5 |
| fast | 27 of 27 (0.27 to 1.55 us in) | 11 of 18 (9) | 0 of 58 | 11 of 11 |

(In brackets: with the 3-read debounce on the same model.) Slow -4, -7, -10 MHz for 10 us rise
0.49, 0.31 and 7.95 us into the offset, +4 MHz 0.20 us after its slip after the end (10.26 us). The
logic bench: 108 -> 109 cases (the unit case lockdet_two_read_excursions), 2 -> 0 failures, 25 ->
23 listed misses. Out of model/bench.cpp's lists: fast 5 MHz for 300 ns (one slip) and -7 MHz for
300 ns, raised in the kick now; and typ 7 MHz for 300 ns and slow 7 MHz for 100 ns, which passed
already with the comparator about the held zero (the bench noted them as passing). The cold start
(`nossclk_model run --params tests/cases/model/params_C.txt`): 16.58 / 14.42 / 13.37 us, unchanged
(the chain runs only in LOCKED and TRIM).

Size: `make -C rtl synth` 2721 -> 2704 cells, 332 flip-flops both (against commit 3d772e7).
Routed (`signoff sim signoff/nossclk.toml pnr --corner typ --out build/dev/pnr1`; no routed run of
commit 3d772e7 to compare against): 51533 um2 (u_lockdet 294 cells, 4251 um2) in the 378.86 um
die, setup slack 0.788 / 2.046 ns at slow / fast, hold 0.255 / 0.104 ns, no route violation.

Tried and not kept: an excursion's end at a single read in as well (a 1-read debounce in). It
raises fast 7 MHz for 300 ns (2 slips) in the kick, but raises fast -7 MHz for 100 ns, no slip,
0.21 us after its end (lol_kicks_fast fails), and in the unit bench a stretch out 2 reads in 3
(top_lol_score, the score's case) and one excursion with chatter (lockdet_chatter_one_excursion)
raise a loss early: 3 failures.

The unit bench: lockdet_two_read_excursions (runs of 2 reads out with 4 in between: a loss at
read 16, the third excursion's second read plus the synchroniser; single reads out in the same
rhythm: none; the 3-read debounce never raised the first). lockdet_chatter_one_excursion passes
as before (its pairs out now make two excursions, under the three of a loss).

Still open (the row lol_slow_beat_losses):
- 23 of the 55 kicks of 50 ns to 3 us that slip rise after their end (0.01 to 0.53 us) or never:
  all are kicks of 100 to 300 ns with one slip, but for two (slow -7 MHz for 300 ns, 2 slips, raised
  10 ns after the end; fast 7 MHz for 300 ns, 2 slips, never raised: at fast the read in across the
  half cycle is a single one, which ends no excursion, so the two slips read as two excursions,
  not three).
  They are listed misses in model/bench.cpp.
- slow is slow on some offsets (-10 MHz for 10 us rises 7.95 us in).
- the chain now starts an excursion at 2 reads out, so a lock whose static error sits near the
  window's edge is nearer a false loss under noise than with 3 (the kick model has no noise; not
  measured).
- the points of attempt 2 on the harmonic lock hold.

Run: `bash benches/logic.sh` (cases 109, failures 0, misses 23); `build/model/nossclk_model kick
--params tests/cases/model/params_C.txt --df-mhz D ... --dur-ns 10000` (the offset table's sizes).
