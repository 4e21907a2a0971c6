# Block runs: at -40 C at the slow process corner two kss runs found no operating point

**Seen.** The temperature sweep's model bench at the process corner ss_nom (the kit's slow MOS,
resistor, capacitor and HBT corners at vdd 1.2 V, vcc 1.5 V; sweeps/nossclk_sweeps.toml) stopped at
-40 C (`bash benches/sweeps.sh temperature ss_nom`, commit 3e7aa6c): the kss runs at ctl 0.3 and
0.5 V (kss3, kss5) found no operating point with KLU, and then none with the default solver
either ("Transient op failed, timestep too small", every node nan, "trouble with node xbias.enb").
kss7, kss9 and pfd needed the default solver; the other runs found theirs with KLU.

**Cause.** Not the bias block: the deck's bias alone, its outputs held at 0.6 V, finds its
operating point with KLU at once (ib_cp 49.3 uA). Taking the reference buffer out of the deck
(the sampler's clock then stands still) lets the whole rest converge; the buffer alone converges
too (its output at the vdd rail). With the buffer in, the clock holds the sampler's switches open
at the operating point, so its hold nodes and the pump's inputs have no DC path but the open
switches' leakage, which is smallest at -40 C at the slow corner: the matrix is nearly singular
there and the iteration diverges. Development runs of op-only copies of the kss3 deck (the run
folder's header.spice and cells.spice, `op` in place of the transient, ngspice by hand):

| option added | KLU | default solver |
|---|---|---|
| none | nan | nan |
| gmin = 1e-10 | nan | - |
| gminsteps = srcsteps = 100, itl1 = 1000 | nan | - |
| rshunt = 1e10, 1e11, 3e11 ohm | nan | converges |
| rshunt = 1e12, 3e12, 1e13 ohm | converges | converges |
| rshunt = 1e14 ohm | nan | nan |

rshunt (ngspice's option: a resistor from every node to ground) gives those nodes a DC path.

**Fix** (benches/lib.sh, lib_run). A deck whose operating point the default solver does not find
either runs once more with `rshunt=1e12` added to its .options line (run_rshunt.sp; the failed
logs run_klu.log and run_sparse.log, and their CPU time counts). 1e12 ohm sits in the middle of the
four decades that converge with the default solver. The lib_run before this stopped at such a
run, and the model bench at typ, slow and fast (`signoff sim signoff/nossclk.toml model --corner C
-j 1`, commit 3e7aa6c) and every bench of CI's last whole run (commit 9cd783c) ended without stopping there: none of
their runs takes the new path, so none of their figures moves.

**What the shunt costs.** 1 pA a volt on each node. kss7 of the same folder (which the default
solver found without it) run again with rshunt = 1e12 (same deck, same time points): the charge
of each reference period differs by 0.06 fC in period 0, by 2.4 and 2.2 fC in periods 1 and 2 (the
operating point's held nodes are not the same: sp - sn differs by 100 mV at t = 0), then by 0.002
to 0.17 fC in periods 3 to 7 and under 0.03 fC from period 8 on (charges of -1.6 to +9.8 fC). So the
shunt itself costs nothing measurable; what differs is where each run starts, which the deck's
warm-up (its first phase step after four periods) does not wholly forget at this corner. The kss
reading takes its cycles from the first step on; the early ones carry that start.

**Run.** `bash benches/sweeps.sh temperature ss_nom` (the first run's folders,
build/sweeps/temperature/ss_nom/spec/model/ss_nom_temp_-40.0); the op-only and kss7 copies in
/tmp, not kept.

**After.** The same sweep from a clone of the fixed tree (commit cf55eea): at -40 C kss3
and kss5 ran with the shunt (run_rshunt.sp, after both solvers failed as before) and the model
bench ended with its figures (docs/sweeps/temperature.md, ss_nom at -40 C).
