# kss: the trimmed code's gain was read from a moving phase, and lock holds it still

**Seen.** The model's bandwidth and phase margin after the trim (rows bandwidth, phase_margin) take
kss at the trimmed code (model/PARAMS.md, kss). The block runs read it from a sweep: the tank
stand-in's phase stepped 3 ps every reference cycle, up through seven values and back down through
six, and the table took the mean of the two directions' slopes. In lock the phase stands still.
Copies of the block runs' kss decks at slow (the model bench's folder of a development run on this
tree, `signoff sim signoff/nossclk.toml model --corner slow`, the sampler and pump extracted; ctl
held at 0.5 and 0.7 V, code 6, the stand-in at 0.658 V), each run by ngspice alone, read as the
script reads them (charge over each reference period against nossclk_meas phase --dir rise), a
line through the three points nearest the zero:

| ctl | sweep, 3 ps a cycle: up / down / mean | phase held 10 cycles at each of five values 3 ps apart, cycles 9 and 10 of each read |
|---|---|---|
| 0.5 V | 5.32 / 4.98 / 5.15 fC/rad (zeros +7.14, +1.15 ps) | 5.87 fC/rad (zero +3.92 ps) |
| 0.7 V | 6.71 / 6.48 / 6.59 fC/rad (zeros +7.65, +0.85 ps) | 7.76 fC/rad (zero +3.99 ps) |

The sweep's mean lay 12 % (0.5 V) and 15 % (0.7 V) under the standing slope.

**Cause.** The pump's mirrors do not settle inside the pulse (circuits/pump.spice), so a cycle's
charge carries part of the cycles before it. At 0.7 V the first cycle after a step from -1.8 to
+1.3 ps gave -2.48 fC, where the phase before held -2.69 fC and the new one holds -1.32 fC: most of
the old charge is still there. After that the level settles by about 40 % a cycle. A sweep reads
every cycle right after a step, so its slope is not the slope of a phase that stands still. The
mean of its two directions does not undo this.

**How long to hold.** The same ten-cycle holds, read from other cycles of each hold (slope of the
line through the three holds nearest the zero, and its zero):

| corner, ctl | cycles 4 and 5 | cycles 5 and 6 | cycles 7 and 8 | cycles 9 and 10 |
|---|---|---|---|---|
| slow, 0.5 V | 5.86 fC/rad, +4.05 ps | 5.87, +4.00 | 5.84, +3.94 | 5.87, +3.92 |
| slow, 0.7 V | 7.74, +4.12 | 7.75, +4.06 | 7.74, +4.00 | 7.76, +3.99 |
| fast, 0.7 V, code 7 | 6.77, -4.38 | 6.84, -4.41 | 6.85, -4.39 | 7.00, -4.44 |

The fast copy comes from the fast model bench's folder of the same tree, its holds centred on
-7.12 ps. At fast the measured phase drifts by about 1 ps over the first hold, because the
reference buffer still settles from the operating point at -40 C, and the later holds creep on.
Cycles 4 and 5 give the slope within 0.3 % of cycles 9 and 10 at slow and 3.3 % under it at fast,
with the zero within 0.13 ps. At fast's bandwidth (3.39 MHz, below) 3.3 % is 0.11 MHz, under a tenth
of the row's margin there (1.39 MHz).

**Fix.** The trimmed code's table (the kss lines) is read with the phase standing still. The deck
is benches/char/kss.sp with tri = 2. benches/blockruns.sh holds the phase five cycles at each of five
values 3 ps apart and reads the last two cycles of each hold. A line through the three holds nearest
the zero gives kss and the zero. The zero must lie between two inner holds, or the run is made
again, centred on its own zero. In the full set the holds are centred on the zero of the
acquisition code's sweep at the same control voltage. Over the three corners that zero lay 1.3 to
2.6 ps from the standing one, so no standing run was made again; over the crossings of the supply
and temperature ends (docs/sweeps/crossings.md) it lay up to 3.2 ps from it, and ff_hv_hot's two
standing runs were made again. In the loop set the holds are
centred on the preset's settled error, benches/loop_presets.txt's settle_ps, which benches/loop.sh
passes as BLOCKRUNS_P0.

The acquisition code's table (kss_acq) is still read from sweeps. The cold start runs at that code
while the phase moves through the capture, and lock_us is read there.

A run is 29 reference cycles, against 17 for a sweep. The trimmed code's sweeps and their runs
again are gone.

The model on the new tables (`nossclk_model run` in development runs of the model bench on this
tree, the sampler and pump extracted; at slow and fast the bench's script was run again with
LIB_REUSE=1 in the folders of `signoff sim` runs that had stopped, its unchanged runs kept):

| corner | bw_mhz, pm_deg: swept kss (CI's clean-clone run of commit 8a0e796) | standing kss |
|---|---|---|
| typ, band 7, code 7 | 3.302, 59.65 | 3.701, 59.90 |
| slow, band 1, code 6 | 4.716, 58.30 | 5.158, 57.47 |
| fast, band 14, code 7 | 3.611, 59.0 | 3.391, 58.55 |

Slow then missed the bandwidth row, which stood in signoff/pending. The trim's code at the top
bands, where slow lands, is now 3 (docs/notes/loop-bandwidth-settled-pump.md).

**Not done here.** No standing run was made on the real oscillator's tank. The stand-in is two
stiff sines behind 10 ohm.

**Run.** `signoff sim signoff/nossclk.toml model --corner C` (C = typ, slow, fast). The hold study
used copies of the kss decks with nhold = 10, run by ngspice alone. They are development decks and
are not kept.
