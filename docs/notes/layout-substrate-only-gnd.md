# Layout: the pump's gnd rail reached the sampler's gnd only through the substrate

**Seen.** `signoff extract` on the cell alone matched the schematic, but `signoff run
signoff/sspd_cp.toml --only drawn` failed lvs: "the device at (52.09, -11.61) reaches the rest of
its net only through the well or substrate: join them with metal" (XB1, under the pump's gnd rail).
A plain KLayout trace of the GDS gave two metal nets among the substrate ties: the sampler's axis
bus (labelled gnd) and the pump's rail with the clock inverters' tie.

**Cause.** The replica dummies' gate ties (XDPD, XDND) come down to the axis gnd bus on Metal2 at
x = X_INV - 0.4, and the pump's rail joins them there; the Via1 onto the axis bus was left out.
Magic joins every substrate tie into one node, so its extraction matched; the lvs check traces the
metal and refuses a source fed only through the substrate.

**Fix.** The via on the axis bus (layout/sspd_cp.py, sampler()). The trace then finds one gnd net
among the substrate ties and one vdd net among the NWell ties; lvs passed.

**Run.** `make layout && signoff run signoff/sspd_cp.toml --only drawn` (build/signoff/sspd_cp).
