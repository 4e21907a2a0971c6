# logic: no lock with the bank override

Seen: the loop model's logic bench, `SIGNOFF_DIR=$PWD/build/logic-mine bash benches/logic.sh` in
the project's root, with the build/model/nossclk_model that was there (Verilated from the rtl of
that time, before commit 64a8f33; which commit exactly was not recorded), printed
`case register_overrides FAIL` with `- no lock with the bank override`, and `failures = 1`,
`cases = 13`; the other 12 cases passed.

Cause: with CTRL.ovr_bank the sequencer went from IDLE straight to FLL. The case stops the logic
(CTRL.run = 0) and restarts it with the override a few clk cycles after power-up, so hold had been
high for only those cycles and ctl was still near 0 V: the helper loop started far below its
target and had not pulled the oscillator in within FLL_WAIT, and the sub-sampling loop (with the
helper off in SS) could not either. After a search the helper always starts from mid-supply,
because the search holds ctl for its first settle and its windows.

Fix: rtl/nossclk_seq.sv: with ovr_bank the SEARCH state runs no search but still holds ctl at
mid-supply for HOLD_WAIT = 128 clk cycles (the search's first settle), then FLL. The unit bench's
case top_bank_override checks the 128 cycles.

Run: a copy of model/, rtl/ and the bench's inputs at commit 64a8f33 in build/logic-model,
`make -C model` and `SIGNOFF_DIR=$PWD/out bash benches/logic.sh` there: `failures = 0`, `cases = 13`,
`reset_unknown_bits = 0`; and `bash tests/rtl/run.sh` (`top_bank_override: pass`).
