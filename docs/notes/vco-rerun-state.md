# vco bench: a second transient started from the last one's state

**Seen.** In the tuning bench's `.control` loop (`alter` of the source values, then `tran`), the
first point settled at 0.60 V of differential amplitude while every later point of the same band
started near 1.3 V and was still falling through the measurement window (0.93 V at 5 ns, 0.65 V at
15 ns): the same circuit gave two answers depending on the order of the runs
(`build/signoff/vco.sim.long/spec/long/typ`, a 16 ns copy of the bench with two identical runs).
An earlier version that freed each finished plot with `destroy` crashed ngspice after 77 runs
(`malloc_consolidate(): unaligned fastbin chunk detected`).

**Cause.** A `tran` issued after another one without `reset` did not start from the clean operating
point and the small start-up kick, but from a disturbed state; the slow bias networks of the
oscillator (base bias, tail node) then took many nanoseconds to forget it. The crash came from
`destroy` on the transient plots.

**Fix.** The bench sets its knobs as parameters (`pctl`, `pb0`..`pb3`, `pkick`) and runs
`alterparam` and `reset` before every transient, so each point starts from its own operating point
and the same kick; `.save` keeps only tp, tn, the base of one core HBT, the tail node, ctl and the
supply current, so no plot needs to be destroyed. Each point now reaches its amplitude within
about 2 ns and holds it to 0.5 % over the measured window.
