# logic: the gain trim had moved into acquisition

Seen: commit b457a93 (and 0a00bcf) made nossclk_seq drive the trim's `go` in FLL on the way up
(`trim_go = (state == ST_TRIM) || (state == ST_FLL && !relock && trim_en && !ovr_trim)`), so ptrim
reached its trimmed code before SS and lock was declared at it. The specification describes the
logic as having "a pulse-width trim of loop gain, run after lock", and its cold-start lock row
counts "bank search included and gain trim excluded": a trim inside acquisition is neither.
It was done to shorten the loop model's cold lock (at ptrim 8, the reset value of PTRIM_OVR then,
the sub-sampling loop pulled in too little of the frequency error the helper leaves).

Cause: one code served two purposes: the code the loop acquires at (PTRIM_OVR's reset, 8) was too
narrow a pulse for the sub-sampling loop's pull-in, and moving the trim earlier was used to widen
it, which mixed the locked loop's gain setting into acquisition.

Fix (rtl/nossclk_seq.sv, rtl/nossclk_trim.sv, rtl/nossclk_regs.sv, rtl/nossclk_ctrl.sv,
rtl/README.md): the trim moves in TRIM only, after lock (LOCKED, then TRIM once the helper's
shut-off is LOL_BLANK = 128 clk cycles old, one code per 16 clk cycles); the search, FLL and SS
run at PTRIM_OVR, whose reset value is now the acquisition code PTRIM_ACQ = 14 of nossclk_ctrl,
the code with the lowest worst-case cold lock over typ, slow and fast in the loop model
(rtl/README.md, Trim, gives the sweep). The unit bench checks it every clk cycle
(`top_acquisition_code`: ptrim is PTRIM_OVR in FLL and SS before each first lock and at the lock,
and never changes in LOCKED), and `top_trim`, `top_trim_*` and `top_acq_from_ptrim_ovr` check that
trim_done is low at lock and that ptrim moves from the acquisition code after it. On a copy with
b457a93's `trim_go` put back, the bench read 43 passed, 5 failed (these five cases).

Run: `make -C rtl units` (48 passed, 0 failed at commit 410bb1a); the acquisition sweep is
`build/model/nossclk_model run --params tests/cases/model/params_typ.txt` (and
params_est_slow.txt, params_est_fast.txt) on copies of the tree with PTRIM_ACQ set to each code
(loop-model figures: the worst cold lock over the three corners is 21.5 us at code 14, at fast,
and 26.7 us at code 8, at typ).
