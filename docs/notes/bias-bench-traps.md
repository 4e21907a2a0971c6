# bias bench: three ngspice traps in the control block

Seen, in the first runs of benches/bias.sp:
1. `let s1 = abs(x - 1) < 0.2` left s1 undefined (run.log: "0.2: No such file or directory"): in a
   .control block `<` and `>` are redirections. Fix: the operators `lt` and `gt`.
2. The transient printed "vccs: dc value used for op instead of transient time=0 value": without
   `uic` the transient starts from the operating point at the sources' DC values (full supply), so
   the start-up check would have passed without any start-up. Fix: `tran ... uic`, which starts every
   node at 0 V with the supply ramps at 0 V.
3. Figures read as `$&tran1.x` failed: the transient's plot was named tran2. Fix: each figure is
   copied into a shell variable (`set o_x = $&x`) while its plot is current, and echoed at the end.

Run that showed them: `signoff sim signoff/nossclk.toml bias --corner typ`, the first runs of the
full bench (errors in run.log).
