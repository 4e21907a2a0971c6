# Layout: lvs refuses the schematic's estimated wire loads

**Seen.** `signoff run signoff/sspd_cp.toml --only drawn`, the first run with the cell's own
schematic files: lvs "the schematic holds ideal elements, which can't be drawn: XS/cw_spd,
XS/cw_snd, XS/cw_clkx, XS/cw_clkb, XS/cw_fp and 5 more".

**Cause.** circuits/sampler.spice and circuits/pump.spice carried their estimated wire loads as ideal
capacitors (cw_*, 1 to 3 fF each), as every schematic of the project does before it is drawn. lvs
compares kit devices only, and the extraction now carries the wiring capacitance itself.

**Fix.** The estimates stay in the schematic's simulations, and lvs compares the devices alone: each estimate is now an instance Xcw_NET of the subcircuit wireload, with its value as a parameter. signoff/nossclk.toml lists circuits/wireload.spice with the cell's schematic files, where wireload is an ideal capacitor, so its benches simulate the same loads as before; signoff/sspd_cp.toml lists circuits/wireload_drawn.spice instead, where wireload is empty, because the extraction carries the wiring. lvs then matched (`signoff run signoff/sspd_cp.toml --only drawn`: drc, lvs and pex pass). A first fix took the ten capacitors out of both files; it was not kept, because signoff/nossclk.toml has no layout key for the cell yet, and without one its benches would have simulated the schematic with no wire load at all on these nets (the sspd bench moved by up to 2 ps at typ and slow, docs/notes/layout-extracted-static-error.md). Once the layout key is in, signoff/nossclk.toml simulates the extraction and the estimates no longer apply. The extraction's wiring on the nets the estimates named (capacitance only, each net's
couplings summed, from build/signoff/sspd_cp/netlists/sspd_cp.spice of `signoff run -j 1
signoff/sspd_cp.toml`): sp 8.2 fF, sn 8.0, spd 9.1, snd 9.4, clkb 9.3, clkx 5.5, fp 6.7, fn 6.7,
out 4.8, dum 7.0 (the estimates were 2, 2, 2, 2, 3, 2, 1, 1, 2, 2). Nets that had no estimate carry
more: the pump's pg 34.6 fF, d2 28.1, d1 24.9 (its mirror buses run the 41 um of the interdigitated
row); 295 fF in all (sspd_cp.wiring_fF).

**Run.** `make layout && signoff run signoff/sspd_cp.toml --only drawn` (build/signoff/sspd_cp).
