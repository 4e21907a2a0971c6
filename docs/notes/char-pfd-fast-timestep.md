# The dead-zone deck stops at the fast corner

Seen: `signoff sim signoff/nossclk.toml blocks --corner fast --out build/signoff/char-fast`, then
benches/blockruns.sh again on that folder with LIB_REUSE=1 (schematic, the tree of about 08:50 UTC):
the run pfd stopped at 18.2 ns with "Timestep too small ... trouble with node vcb#branch" (the
source that holds copy B's helper-pump output at 0.6 V), so the fast corner has no params.txt.
Runs tune0..15, ctl, tau, isf and kss3..9 of that folder finished.

Cause: not investigated (found at the end of the day). Copy B's fb is a pulse train in series with
one extra 200 ps pulse (benches/char/pfd.sp); at -40 C the helper pump switches fastest.

Fix: none yet. Next to try: a smaller time step or a series resistance of the ctl source in
pfd.sp, and the extra pulse as a second source in parallel rather than in series.

Run: the commands above; build/signoff/char-fast/spec/model/fast/pfd/run.log.
