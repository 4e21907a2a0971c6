# The whole-loop deck on the drawn cell's extraction: 1.26 times the CPU time

**Seen.** The sspd bench took 352 s of user time on the extracted cell against 159 to 183 s on the
schematic (docs/notes/layout-extracted-static-error.md), so the whole transistor loop deck, whose
lock pass is the dearest run of CI, was measured on both netlists before the loop bench is run on
the extraction. Lock pass of the loop bench at typ, from the preset of benches/loop_presets.txt
(band 6, ctl 0.44962 V, reftd 1.32356 ns, trim code 7), cut to 12 reference cycles after the
enable (tstop 66.9 ns instead of 239.7 ns; nothing else changed), one ngspice run on one thread
for each netlist, both at once on the same machine (load average 5 to 7 on 8 cores), with
`rusage all` after the run:

| netlist of sspd_cp | user + system s | accepted time points | rejected | Newton iterations | device load s | factor s |
|---|---|---|---|---|---|---|
| schematic with the estimated wire loads (circuits/wireload.spice; CI's netlist of commit 4481f2f) | 805.8 | 33483 | 0 | 115437 | 742.8 | 51.9 |
| extraction (capacitance only, `parasitics = "c"`) | 1014.5 | 33483 | 0 | 115194 | 931.5 | 59.1 |

The extraction makes the pass 1.26 times as dear, under the 1.3 at which its cause was to be
sought and mended.

**Cause.** Not the extraction's small capacitors: both runs take every time point at the deck's
2 ps maximum step (500 a ns, none rejected) and the same number of Newton iterations; the matrix
factor and solve times grow by 14 %. The device load grows by 25 %: Magic extracts each finger and
each multiplier of a transistor as a device of its own, so the cell's 57 MOS instances of the
schematic (m up to 8, ng up to 10) become about 225 in the extraction (the deck as a whole goes
from 360 MOS instances to about 530), each evaluated at every iteration. The sspd bench, where
the cell is most of the deck, doubles for the same reason.

**Fix.** None: no figure may change, and the extraction is signoff's own netlist, which the benches
take as it is. The one cut that would keep the load is to merge parallel fingers of equal
devices into one instance with m, which is signoff's extraction's part, not the project's. A
66-cycle lock pass of about 2800 s at typ (CI's run of commit 4481f2f, lock_core_s 2803.4) would
take about 3500 s on the extraction at the same load; the loop bench's time-out (105 minutes of
wall time) keeps about 40 minutes of margin at typ on that estimate, less at fast, whose 56-cycle
run took 67 minutes in CI beside the other benches.

**Run.** Development decks, not committed: CI's build/signoff/nossclk/spec/loop/typ/lock.sp of the
clean-clone run of commit 4481f2f with tstop = 66.92356 ns and `rusage all`, on its cells.spice
(build/dev/lk_cost_sch) and on the cells.spice of `signoff sim signoff/nossclk.toml model --corner
typ --out build/dev/lk_model_typ` with the layout key (build/dev/lk_cost_ext); `ngspice -b lock.sp`
under `/usr/bin/time -f '%e %U %S'` in each folder.
