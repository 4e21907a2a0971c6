# The oscillator's bands re-centred for the drawn cell's extraction (not in the tree yet)

**Seen.** With the drawn sampler and pump cell's extraction on the tank (the layout key of sspd_cp
in signoff/nossclk.toml), the vco bench read band_high 10.2387 GHz at slow, 0.38 % over the row's
10.2 GHz, against 10.3141 on the schematic with the estimated wire loads (CI's clean-clone run of
commit 4481f2f); band_low at fast was 9.5760 GHz, 2.3 % under 9.8 (9.6407 on the schematic).

**Cause.** The extraction loads the tank nodes more than the estimates did, and the fixed
capacitor xcf (20 fF between tp and tn, 3.65 um square) had been set to leave about 1 % at slow on
the schematic.

**Fix.** xcf 3.36 um square (about 17 fF), which moves every band up by about 0.9 % and leaves
both ends of the range about 1.5 % clear. It was in the tree of commit cadfd5b, with the layout key
and the loop's presets for the extraction, and was taken out again with them (the block runs failed
on the extraction at slow and fast in CI's clean-clone run of that commit: the open row layout);
circuits/vco.spice keeps 3.65 um, which leaves band_low 9.64 GHz at fast, 1.6 % under 9.8, on the
schematic, where 3.36 um would leave about 0.7 % (estimated from the 0.9 % move, not run). It goes
in with the layout key. The tank per node is about 325 fF at 10.2 GHz (2/(w^2 L) with the coil's 1.5 nH), and xcf counts twice on each node; equal margins at the two
ends want the bands about 0.96 % up, so about 6 fF less on each node, 3 fF less of xcf.

**Run.** Extracted (capacitance only, Magic's extraction before its fingers were merged, which
docs/notes/layout-extracted-fingers-merged.md shows leaves the cell's figures as they are):
`signoff sim signoff/nossclk.toml vco --corner C --out build/dev/lk_vco_C` (20 fF) and
`--out build/dev/rc_vco_C` (3.36 um), C = slow and fast:

| corner | xcf | band_low_ghz | band_high_ghz | overlap_pct |
|---|---|---|---|---|
| slow | 3.65 um | 8.86878 | 10.23873 | 54.21 |
| slow | 3.36 um | 8.94122 | 10.35085 | 55.11 |
| fast | 3.65 um | 9.57601 | 10.93413 | 123.39 |
| fast | 3.36 um | 9.64922 | 11.04443 | 124.13 |

The typical corner was not run with 3.36 um here; CI's run gives it.
