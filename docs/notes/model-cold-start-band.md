# Cold start: the bank search counts while ctl is still rising to hold_v

Seen: `bash benches/logic.sh` (hand-made params, tests/cases/model/params_hand_typ.txt) printed
`case corner_typ FAIL ... bank 7 chosen, band 8 is nearer the target at hold_v`; the same logic
after a reset in mid-search (ctl already at hold_v) chose band 8. Band 7 then locks at ctl 0.34 V
instead of about 0.58 V (model, the Verilated rtl of commit 6e67798).
Cause: at power-up the filter is discharged (ctl = 0 V); hold ties ctl to hold_v through about
20 kohm into C1 + C2 = 21.6 pF, a time constant of about 0.44 us, but the search's first windows
start a few clk cycles after the reset's release, so they count a band at a ctl well below hold_v
(reads slow) and the binary search steps the wrong way.
Fix: asked of the logic (rtl/, not the model's file): wait at least 5 time constants (about 2.5 us)
after hold rises before the first window. Open until the logic changes; the case stays in.
Run: `make -C model && bash benches/logic.sh` (case corner_typ).
