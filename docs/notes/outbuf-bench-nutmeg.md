# outbuf bench: ngspice control-language traps met

**Seen.** The first runs of benches/outbuf.sp failed with "indexing a scalar (cin)", "no function as
sum with that arity" and "vector fin is not available" (typ, build/signoff/outbuf.sim.outbuf).

**Cause.** In ngspice 45's control language: an .ac run at one frequency gives scalars, which can't be
indexed; there is no `sum` (use `mean` times the length, or a ratio of two means); a `let` vector
lives in the plot where it was made, so values from the `op` plot are not seen in the `tran` plot, nor
those of the `tran` plot after `linearize`, which opens a plot of its own.

**Fix.** Scalars are used as they are; sums are ratios of means; fin and vcc are read as node
voltages of two bench sources with `meas ... avg` in the transient plot, and carried into the
linearized plot as a string variable (`set finv = "$&fin"`, `let fl = $finv`). The last 2 ns for
outbuf_wave.txt are sliced from the linearized plot into a new plot whose scale is set with
`setscale`, so `wrdata` writes one time column.
