# sspd bench: "timestep too small" at a clock breakpoint

**Seen.** The first runs of `benches/sspd.sp` stopped at the start of the third reference edge
(time = 6.6 ns, timestep = 2.5e-24) with "trouble with node vout#branch" (and, under mismatch,
"vdd_b#branch"), in `signoff sim signoff/nossclk.toml sspd --corner typ --samples 0`.

**Cause.** Not the circuit: the step collapsed to one rounding unit of the time value at a PULSE
breakpoint (t0 + 2 Tref). Two breakpoints of the periodic sources land a rounding error apart, and
ngspice tries to step between them. Moving t0 off a round value did not help.

**Fix.** `.options minbreak=1e-15` in the bench: breakpoints closer than 1 fs are merged. The run then
goes through all cycles, with a maximum step of 2 ps (1/50 of the oscillator period).
