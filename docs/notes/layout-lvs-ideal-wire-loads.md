# Layout: lvs refuses the schematic's estimated wire loads

**Seen.** `signoff run signoff/sspd_cp.toml --only drawn`, the first run with the cell's own
schematic files: lvs "the schematic holds ideal elements, which can't be drawn: XS/cw_spd,
XS/cw_snd, XS/cw_clkx, XS/cw_clkb, XS/cw_fp and 5 more".

**Cause.** circuits/sampler.spice and circuits/pump.spice carried their estimated wire loads as ideal
capacitors (cw_*, 1 to 3 fF each), as every schematic of the project does before it is drawn. lvs
compares kit devices only, and the extraction now carries the wiring capacitance itself.

**Fix.** The ten cw_* capacitors leave both files (a commit of their own, which touches those lines
only). lvs then matched. Without a layout key for sspd_cp in signoff/nossclk.toml, that
configuration's benches simulate the schematic with no wire load on these nets, so the two changes
go together. The extraction's wiring on the nets the estimates named (capacitance only, each net's
couplings summed, from build/signoff/sspd_cp/netlists/sspd_cp.spice of `signoff run -j 1
signoff/sspd_cp.toml`): sp 8.2 fF, sn 8.0, spd 9.1, snd 9.4, clkb 9.3, clkx 5.5, fp 6.7, fn 6.7,
out 4.8, dum 7.0 (the estimates were 2, 2, 2, 2, 3, 2, 1, 1, 2, 2). Nets that had no estimate carry
more: the pump's pg 34.6 fF, d2 28.1, d1 24.9 (its mirror buses run the 41 um of the interdigitated
row); 295 fF in all (sspd_cp.wiring_fF).

**Run.** `make layout && signoff run signoff/sspd_cp.toml --only drawn` (build/signoff/sspd_cp).
