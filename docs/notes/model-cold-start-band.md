# Cold start: the bank search's first window, and a band chosen one count off

Seen: `bash benches/logic.sh` (hand-made params, tests/cases/model/params_hand_typ.txt, Verilated
rtl of commit 6e67798) printed `case corner_typ FAIL ... bank 7 chosen, band 8 is nearer the
target at hold_v`; after a reset in mid-search the same logic chose band 8.
Cause: two things were found. (1) At power-up the filter is discharged (ctl = 0 V); hold ties
ctl to hold_v through about 20 kohm into C1 + C2 = 21.6 pF (0.44 us), and the first window
started a few clk cycles after the search began, so it counted band 8 at about 0.25 V. (2) Traced
after the logic's fix for (1) (rtl of 338d7fa, first window 192 clk cycles after the start):
typ still chose band 7. Its window counts are 514 (band 7, 10.052 GHz) and 510 (band 8,
9.969 GHz) around 4W = 512: a tie, which the search breaks towards band 7, as written. One
count is fvco/512 = 19.5 MHz at W = 128, so band 8's 30 MHz against band 7's 52 MHz is within the
search's resolution. (1) was a real fault of the logic, but not the cause of this case's choice;
the bench's check was too tight.
Fix: (1) in rtl/ (the logic's own change, 338d7fa). (2) model/bench.cpp: the corner cases accept a
band whose distance from the target exceeds the nearest band's by at most 1.5 counts.
Run: `make -C model && bash benches/logic.sh` (case corner_typ).
