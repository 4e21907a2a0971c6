# logic: the divider shut-off in lock could be read as a loss of lock, for ever

Seen (in runs made outside the logic, as their owners reported them; not rerun here): the whole
transistor loop at typ (`signoff sim signoff/nossclk.toml loop --corner typ`) left lock when
div_en fell in lock: the first div2_cml's load on the tank changed and the oscillator moved by
tens of MHz. The loop model (benches/logic.sh) showed that a shift of more than about 0.5 MHz at
the shut-off then repeats for ever with the logic as it was: loss of lock, FLL with the dividers
on, lock, shut-off, loss of lock.

Cause: two sides. The circuit's (the divider's tank load with div_en low) is the divider's to fix.
The logic's: it looked for loss of lock from the first cycle after the shut-off, so it read the
loop's transient answer to the shift as a loss of lock, and it shut the dividers off again after
every relock.

Fix: rtl/nossclk_seq.sv. (1) For LOL_BLANK = 128 clk cycles (1.6 us) after the helper is off in
lock, no loss of lock is looked for and the trim waits. (2) A loss of lock within WATCH = 1024 clk
cycles of the shut-off sets STATUS[7] auto_keep (sticky until the next start); later locks keep
div_en high as CTRL.keep_div does. Neither hides a real loss of lock: it is declared, at most 128
cycles late.

Run: `bash tests/rtl/run.sh`: cases `top_lol_blank_after_shutoff` and
`top_auto_keep_after_early_lol` pass; the model's bench on a copy at commit 0ea9033 (model/, rtl/
and the bench's inputs copied to build/logic-model, `SIGNOFF_DIR=$PWD/out bash benches/logic.sh`
there): `case shutoff_livelock pass (shift -20 MHz: 1 lol events ...)`, `failures = 0`,
`cases = 59`.
