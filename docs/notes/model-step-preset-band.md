# The model bench stopped at fast: its step ran in the transistor loop's preset band

Seen: CI's clean-clone run of commit 2dc3b28 (`signoff run signoff/nossclk.toml`, spec group): the
model bench at fast exited with `nossclk_model: error: band 13 does not reach 32 fref`, so the rows
bandwidth, phase_margin, jitter and cold_lock had no figure at fast, and the fault
lpf_c1_quarter could catch nothing (phase_margin failed without it too). Its cold start and loop
figures had been computed: `build/model/nossclk_model run --params
tests/cases/model/params_fast.txt` (the same block figures, recorded from CI's run of 0c44660)
gives band 14, ctl 0.672 V, bw 2.57 MHz, pm 55.19 deg, jitter 0.171 ps, lock 27.0 us.

Cause: benches/model.sh ran the model's phase step in the band of the transistor loop's preset
(benches/loop_presets.txt: band 13 at fast, ctl 0.330 V), with ctl solved from the model's tuning
table. At fast the block runs' table for band 13 starts at 9.813 GHz at ctl 0.2 V, 13 MHz over
32 fref = 9.800 GHz, while the transistor loop locks in band 13 at 0.330 V: the tuning ramps of the
block runs read high (docs/notes/char-bank-step-settling.md), by about 18 MHz at that point.

Fix: the model's step now starts from the model's own lock point (the bank_code and ctl_lock_v of
its cold start), at the loop bench's code, as the transistor bench starts from its own preset
(benches/model.sh, step 3; it prints step_bank and step_ctl_v). What stays open: the table's offset
against the transistor loop, which the comparison of the two step responses (row model_agreement)
is to show.

Run: `signoff sim signoff/nossclk.toml model --corner fast`.
