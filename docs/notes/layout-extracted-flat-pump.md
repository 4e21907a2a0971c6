# The block runs' noise deck on the drawn cell's extraction: no subcircuit pump

**Seen.** `signoff sim signoff/nossclk.toml model --corner typ --out build/dev/lk_model_typ`, with
the layout key of sspd_cp and the solver fallback of
docs/notes/layout-extracted-klu-operating-point.md: the block runs stopped at stage 2, "no
.subckt pump", "blockruns: cannot wire X1p (pump) from .../cells.spice".

**Cause.** benches/char/noise.sp measures the pump's output current noise on the subcircuit pump
alone (circuit 1). The extraction of the drawn cell is flat: the netlist holds sspd_cp and no
pump or sampler subcircuit.

**Fix** (benches/char/noise.sp, benches/blockruns.sh). When the netlist has no `.subckt pump`,
blockruns writes the noise deck's body with the '*@cell X1p' line in place of the pump alone: the
pump in its cell (sspd_cp), its sp and sn forced by the same sources at the held common mode,
pul high, the sampler holding (clk high, its switches off, its tank inputs at vcc) with its ib_sf
from the bias block's output, so that the sampler's noise ends in the sources on sp and sn and
only the pump's noise reaches out. A netlist with the subcircuit (every schematic run) uses the
deck as it was. Development run of the deck on the extraction at typ (vcm 0.25 V, build/dev/
lk_noisetest): the pump's output noise 2.6786e-10 A/rtHz at 1 kHz, against 2.6788e-10 on the
schematic at vcm 0.249 V (CI's clean-clone run of commit 4481f2f); the sampler's tracking noise
sampler_v2 2.48e-7 V^2 against 3.06e-7 (circuit 2, which held the whole cell before).

**Run.** `signoff sim signoff/nossclk.toml model --corner C --out build/dev/lk_model_C`.
