# pulser: first output stage too slow and skewed

Seen: the first version (a three-input NAND of ref, en and the delayed edge, then pul through a pass
gate and one inverter and pulb through two inverters) gave a start delay of 119 ps at typ, pul and
pulb both high for 19 ps at the end of each pulse, and a width of 221 ps at code 0 of which about
190 ps did not depend on the code.

Cause: a three-high NMOS stack and a pass gate in the start path, each stage loaded about six times
its input, and two unequal paths to the complementary outputs.

Fix: en moved to the threshold gate (b = nand(a, en)), so the output gates are two-input: pul is
not(nand(ref, c)) in two stages and pulb is a second, smaller nand(ref, c) that drives its load in
one stage; the ref inputs' PMOS are minimum (they act only when ref falls, after the pulse), and the
stages are skewed for the edges that matter. Start is now 53 ps at typ, the pul and pulb crossings
are within 3 ps of each other on both edges, and code 0 is 168 ps.

Run: `signoff sim signoff/nossclk.toml pulser --corner typ`, figures start_ps, skew_rise_ps,
skew_fall_ps, overlap_ps.
