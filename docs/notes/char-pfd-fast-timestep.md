# The dead-zone deck stops at the fast corner

Seen: `signoff sim signoff/nossclk.toml blocks --corner fast --out build/signoff/char-fast`, then
benches/blockruns.sh again on that folder with LIB_REUSE=1 (schematic, the tree of about 08:50 UTC):
the run pfd stopped at 18.2 ns with "Timestep too small ... trouble with node vcb#branch" (the
source that holds copy B's helper-pump output at 0.6 V), so the fast corner has no params.txt.
Runs tune0..15, ctl, tau, isf and kss3..9 of that folder finished.

Cause: copy A's fb train lags by 20 ps less 5 ps a cycle and copy B's leads by 20 ps less 5 ps a
cycle, so at the fourth cycle both trains have an edge at the same instant; the two sources'
breakpoints then lie a rounding error apart (the step fell to 1e-23 s). The node named changes
with the solver and the integration method (vcb#branch, vvdd#branch; gear fails at the same
instant), which pointed at the sources rather than the circuit. typ and slow happened to pass.

Fix: benches/blockruns.sh starts copy B half a sweep step (2.5 ps) later, so that the two trains
never meet; the dead zone is read from the edges in the waveform, so the offset costs nothing.
The fast corner's run deck of that folder, with this one change and nothing else, ran to its end
(ngspice -b on a copy of pfd/run.sp, 90 s).

Run: `signoff sim signoff/nossclk.toml blocks --corner fast`.
