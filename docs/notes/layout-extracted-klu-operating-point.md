# The block runs on the drawn cell's extraction: KLU finds no operating point

**Seen.** `signoff sim signoff/nossclk.toml model --corner typ --out build/dev/lk_model_typ`, the
first run with the layout key of sspd_cp: the block runs stopped at their first tune run,
"blockruns: run tune0 reported an error": "Warning: Dynamic gmin stepping failed", true gmin
stepping and source stepping failed too, then "singular matrix: check node xrefbuf.g1" and
"Transient op failed, timestep too small ... trouble with xvco.xqd1" (tune0/run.log), and every
node of the bias block NaN. The same deck on the schematic converges at once ("Dynamic gmin
stepping completed", CI's clean-clone run of commit 4481f2f, build/signoff/nossclk/spec/model/typ).

**Cause.** The solver, on the extraction. The same deck cut to 4 ps (operating point only,
development copies in build/dev/lk_op_a and lk_op_c): with the default sparse solver in place of
`.options klu`, dynamic gmin stepping completed at once (3.3 s); with KLU and the extraction's
Rfloat resistors (1e15 ohm from each of the 13 floating metal pieces to ground, which signoff's
extraction adds) taken out, it still failed, with singular matrices at xsspd.net_21_6_2_9 (one of
those pieces) and at the pump's xsspd.xp_pm. The extraction's many small capacitors to floating
pieces and its finger-by-finger devices are what differ from the schematic; the kit's models and
the circuits are the same. The sspd bench met the same with KLU at fast mismatch samples 1 and 2
on the schematic and keeps the default solver (docs/notes/sspd-bench-cost.md).

**Fix** (benches/lib.sh, lib_run). A run of the block runs whose deck has `.options ... klu` and
whose log says that the operating point failed ("operating point could not be simulated" or
"Transient op failed") is run once more, the same deck with `klu` taken out of its .options line
(NAME/run_sparse.sp; the failed attempt's log and time are kept as run_klu.log and time_klu.txt,
and both times count in NAME/cpu and so in char_core_min). Where KLU found the operating point,
nothing changes, so every schematic run is as before, to the digit. On the extraction the tune,
tau, kss, isf, lockwin and other KLU decks that hold the cell run on the default solver, which
the notes give as about 1.4 times slower than KLU on the whole loop, plus the failed attempt
(12.7 s at typ for tune0).

**Run.** `signoff sim signoff/nossclk.toml model --corner C --out build/dev/lk_model_C` (C = typ,
slow, fast); a test of lib_run on the cut deck with and without klu in build/dev/lk_libtest
(t1 fell back and passed, t2 ran once).
