# The model's block runs on the drawn cell's extraction: two failures in CI

**Seen.** CI's clean-clone run of commit cadfd5b (`.ci/run`, 8 cores; signoff/nossclk.toml gave
sspd_cp its layout and extracted keys, the fingers merged, and the bank re-centred with xcf 3.36 um):
the model bench's block runs (benches/blockruns.sh) stopped at two corners, so every row of the
model bench would fail there, and the loop bench, which makes the same block runs beside its lock
pass, with them:
- **slow**: run tune15 (band 15's tuning) "reported an error". KLU found no operating point
  (dynamic and true gmin stepping and source stepping failed, "singular matrix: check node
  xrefbuf.g1"), so lib_run ran it again on the default solver
  (docs/notes/layout-extracted-klu-operating-point.md), which found one and then stopped at 0.2 ns:
  "Timestep too small; time = 1.99994e-10, timestep = 2.25e-24: trouble with xvco.xq1"
  (build/signoff/nossclk/spec/model/slow/tune15/run.log of that run).
- **fast**: the oscillator's phase noise from the bias points came out at -37.95 dBc/Hz at 10 kHz,
  outside the block runs' sanity range of -200 to -40 ("pn_vco_dbc_hz 1e4 = -37.95 lies outside
  -200 .. -40"; -48.74 at typ in the same run, -53.03 in the recorded schematic block runs of
  tests/cases/model/params_fast.txt). The impulse sensitivity of the isf run (vconoise/pts.txt,
  the phase step per charge at each of 16 kick phases) is not the smooth, nearly odd curve of an
  LC tank: it falls from +6.9e12 at phase 0.04 to -6.4e12 at 0.46, then reads -1.6e12, -2.7e12,
  -2.1e12, -2.7e12 from 0.52 to 0.73 before it rises again, so its mean over the cycle, which sets
  the flicker noise's upconversion, is far from zero.

**Cause.** Found later (docs/notes/char-tank-start.md, docs/notes/char-isf-kicks-settled.md): the
block runs' tune and isf decks start the tank at +-0.3 V, which puts 64 mA through the coil at the
operating point and rings the tank to about 4 V when released; at slow, band 15 on the extraction,
the default solver stopped in that ring. The isf run's first kicks fall in the amplitude's decay
from that start, which the extracted fast tank's drift turned into a sensitivity that no LC tank
has. A fix of both was run in a development tree and is not in this tree (those notes; open row
block_runs_tank_start). What is written below was the first reading. Both are runs of the blocks around the extracted cell at corners that
had not been run on the extraction with the merged fingers and the re-centred bank before CI
(development runs on Magic's own extraction passed at slow before the re-centring; the fast model
run on the extraction had not finished: docs/notes/layout-extracted-bench-figures.md). The slow
failure is a start-up transient of the oscillator on the default solver, the fast one a
measurement of the impulse sensitivity whose kicks in the second half of the cycle disagree with
the first half.

**Fix.** None yet. The layout and extracted keys were taken out of signoff/nossclk.toml again, with
the re-centred xcf (docs/notes/vco-bank-recentred.md) and the loop presets for the extraction, so
that its benches simulate the schematic as before; the drawn cell stays judged alone by
signoff/sspd_cp.toml. Open row layout.

**Since.** Commit 14f2e8e gives the cell its layout and extracted keys in signoff/nossclk.toml
again, with the re-centred xcf and the loop presets for the extraction, as at commit cadfd5b,
but without the kss re-sweep of that commit (docs/notes/char-kss-sweep-placed.md) and with the
block runs' tank start as above (open row block_runs_tank_start); no run of that tree is
recorded in these notes.

**Run.** CI's clean-clone run of commit cadfd5b (in a clean clone, a development copy: `.ci/run` with
an empty HOME).
