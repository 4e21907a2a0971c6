# The transistor loop at typ drifts to 14 ps after the enable and returns slowly

Seen: CI's clean-clone run of commit 0c44660 (`signoff run signoff/nossclk.toml`, loop bench at
the trimmed code 7, presets current: preset_df_mhz 0.0004, start_err_ps 10.02, one lock pass)
read tail_err_ps = 15.34 at typ, 6.99 at slow; the same bench at code 8
(`LOOP_TRIM=8 signoff sim signoff/nossclk.toml loop --corner C`, now the default) read 13.70 at
typ and 6.16 at slow (fast: 1.20). At typ the error rises from 10 ps to 14.0 ps by about 70 ns
after the enable and then falls slowly (12.9 ps at the end of the 40 cycles), through the
helper's shut-off: the loop answers a disturbance far more slowly than the model's 3.2 MHz
bandwidth at that code would. At slow it falls from 10 ps to about 6 ps; at fast to 0 in 40 cycles. The loop bench on the tree of commit 7123217, code 8, had settled
at 1.99 ps (typ), 3.06 (slow) and 2.95 (fast) (docs/notes/loop-lock-corners.md).

Cause: not found; a static error of the detector, or a slow disturbance after the enable. Between those two trees the sampler changed (59bb833: the replica hold node
re-sized for an equal tank load, and a faster clock for the dummy switches, which the sampler's
own notes say moved the static error by several ps, docs/notes/sspd-hold-edge-kick.md), and the
bias block and the first divider changed (the first divider stays on). The sspd bench reads the
cell's static error as +1.23 ps at typ, so the bench and the loop disagree by about 12 ps: the
bench's conditions (its pump output swept at 0.2 and 1.0 V, the tank driven behind 150 ohm at a
fixed amplitude) do not reproduce the loop's (ctl 0.45 V, the real tank with its load and the
amplitude control). The model's own estimate of the static error from the block runs' kss and
offset current at the lock ctl is 7.0 ps at typ (model bench, tail_err_ps).

Fix: none yet. Next: run the sspd bench with its output held at the loop's ctl and the tank from
the real oscillator, and split the error between the cell's edge kicks and the pump's offset.

Run: `signoff sim signoff/nossclk.toml loop --corner typ` (lock_traj.txt in its folder).
