# The transistor loop on the drawn cell's extraction: lock and spur at the three corners

**Seen.** A development tree of this project with the drawn cell's layout and extracted keys back in
signoff/nossclk.toml (as at commit cadfd5b: the merged extraction, the bank re-centred with xcf
3.36 um, the loop presets for the extraction and the kss re-sweep; not kept), with the block runs
as in this tree. `signoff sim signoff/nossclk.toml loop --corner C --out build/dev/extloop_C`, the
three corners side by side with two other workers' runs (at most 8 ngspice processes at once):

| figure | typ | slow | fast |
|---|---|---|---|
| tail_err_ps (last 10 cycles) | 0.064 | 3.493 | 4.811 |
| tail mean (ps) | -0.006 | +3.425 | -4.739 |
| tail drift, last 10 against the 10 before (ps) | -0.110 | +0.182 | +0.170 |
| spur_dbc | -43.877 | -44.793 | -44.122 |
| helper pulses from the enable to fll_en's fall | 0 | 0 | 0 |
| cycle slips | 0 | 0 | 0 |
| power_mw | 13.69 | (not printed) | (not printed) |
| preset | current (one pass) | current | current |
| lock_core_s | 3210 | 3018 | 4185 |
| step_err_pct | 38.05 | (not printed) | (not printed) |

At slow and fast the bench stopped after its lock pass, when its own block runs failed as they did in
CI's run of commit cadfd5b (slow: tune15 "timestep too small"; fast: pn_vco_dbc_hz at 10 kHz
-37.95, outside the sanity range; docs/notes/layout-extracted-block-runs.md), so it printed no
figures there: the figures above for slow and fast are the lock pass's own files in the run
folder (lock_tail.phase, lock.spur, lock.pulses, lock_traj.txt; the drift from lock_traj.txt with
awk). Each printed preset line equals the committed one, so the extraction presets are current.

Against the schematic in CI's clean-clone run of commit 6181d15 (tail_err_ps 2.59 / 3.88 / 4.08,
spur_dbc -41.04 / -42.16 / -42.46): the spur falls by 1.7 to 2.8 dB on the extraction at every corner,
inside the row's -40 dBc with 3.8 dB or more to spare. The tail at typ settles at the cell's near-zero
error (-0.006 ps mean; the sspd bench on the extraction reads -0.81 ps at typ), slow keeps about
+3.4 ps and still rises by 0.18 ps over 10 cycles, and fast holds -4.74 ps, closer to zero than the
cell's own -7.35 ps (the sspd bench's static error on the extraction) but over the row's 3 ps, as
on the schematic. The lock pass costs 12 to 16 % more CPU than the schematic's did in CI, on a
lighter load.

**Cause.** The spur and the tail move with the cell's wiring (docs/notes/layout-extracted-vs-schematic.md).

**Fix.** None needed for ref_spur; lock_corners stays open at slow and fast. The layout key is not in
this tree, because the block runs still fail on the extraction at slow and fast (open rows layout and
block_runs_tank_start).

**Run.** The commands above, in the development tree; folders build/dev/extloop_typ, extloop_slow
and extloop_fast there (not kept).
