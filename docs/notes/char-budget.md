# The block characterisation costs more than its 5 core-minutes a corner

Seen: `signoff sim signoff/nossclk.toml blocks --corner typ --out build/signoff/char-typ` (the
configuration's text is in model/PARAMS.md), schematic: char_core_min = 13.08 (785 CPU seconds over
27 ngspice runs), against an aim of at most 5 core-minutes a corner. By run (s): the 16 tune runs
428 (22 to 50 each), kss 95, divstart 80, pfd 51, isf 50, tau 50, lockwin 21, the rest 11. The
machine ran 10 to 14 ngspice processes on its 8 cores at the time, which slows each one: the same
tune deck took 2.2 s of CPU per ns of simulated time in a quieter minute and 3.1 in a busy one.

Cause: every run that carries a tank signal needs 1.8 to 2 ps steps (50 a cycle), and the decks
that need one are large: the tune deck's top load (bias, refbuf, sampler and pump, vco, coil, first
divider, output buffer) costs about 3 ms a step. A bank code changed inside a run settles over tens
of ns (docs/notes/char-bank-step-settling.md), so each band needs its own run with its own start-up
(1.4 ns) and a ramp of two reference periods (the sampler's two states need both inside the
window). The divider chain needs about 20 ns at 10 GHz after its enable before fb_clk runs.

Fix: not met. What would bring it near 5 minutes (each a loss, for the owners of the model and of
the sign-off to choose): the tune only for the bands within reach of 32 fref at the corner (about 6
of 16; the model's parser asks for all 16), the ramp over 1.5 periods (-25 % of the tune), kss with
two phases a control voltage (-30 % of kss), the divider's chain start from one run at typ instead
of every corner (-80 s). Nothing of this is done: the figures would lose what the model's rows use.

Run: the command above; `char_core_min` is printed by benches/blockruns.sh, and each run's CPU
seconds are in its folder's `cpu` file.

Tried and not used: a store of block runs keyed on a SHA-256 of each deck, the corner's header, the
subcircuits it instantiates and ngspice's version (on a development branch, not merged). At typ,
schematic, `signoff sim signoff/nossclk.toml blocks --corner typ`: a second run reused all 30 runs
in 20 s, and a copy of the tree with the filter fault applied ran only the filter deck (28 s), with
params.txt identical otherwise. It is not used because the benches here share no results: each run
starts from nothing, so a fault's model bench measures every block again (about 22 core-minutes a
corner).
