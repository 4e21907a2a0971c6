# Block runs: the dividers' start at the cold slow corner outran the script's bound

**Seen.** The temperature sweep's model bench at the process corner ss_nom stopped at -7 C
(`bash benches/sweeps.sh temperature ss_nom`, commit 3e7aa6c): "div_start_s = 1.032803e-07 lies
outside 0 .. 1e-7". div_start_s is the time from the dividers' enable to a divided clock the
helper loop can use, which the model adds to its cold start: the divider bias's turn-on (ib_d2 and
ib_d3 within 5 % of their end current, from div_en's mid crossing) plus the divider chain's start
(en to the first fb_clk edge after which two periods lie within 3 % of Tref). Read from that run's
folders: turn-on 59.67 ns, chain 43.6 ns (its first run, 46 ns long, held no valid edge, so
divstart_long ran). The same sum reads 95.5 ns at the slow corner (model bench, `signoff sim
signoff/nossclk.toml model --corner slow -j 1`, commit 3e7aa6c) and 97.5 ns at ss_nom at 26 C.

**Cause.** The bound 1e-7 s was a plausibility bound; model/PARAMS.md records 63.1 ns at typ and
93.1 ns at slow from an earlier tree, so the slow corner already stood within 7 % of it, and the
colder run passed it. Nothing was wrong with the reading: both parts are the runs' own, each inside its run.

**Fix** (benches/blockruns.sh). The bound is now what the runs can measure: the bias run's
turn-on must fall before its end window (140 ns after the start), and the chain within
divstart_long (DSL, 90 ns), so div_start_s may be up to 230 ns. A reading past either run still
fails where it is read (no end current, or no valid fb_clk edge). The figure enters the model's
cold start only: 103 ns is 0.5 % of the 20 us of cold_lock.

**Not changed.** The divider bias's 60 ns turn-on (ib_d2 and ib_d3 from their own 10 uA diode,
circuits/bias.spice) is slow beside the chain's start; it costs nothing at lock and was left.

**After.** The same sweep from a clone of the fixed tree: div_start_s 103.3 ns at -7 C and 109.2 ns
at -40 C at ss_nom, and both model benches ended with their figures (docs/sweeps/temperature.md).
