# div4_tspc: self-bias node drifting up after shut-off

**Seen.** In the first cut, en low only opened the amplifier's tail switches and pulled its output o
high. With the input still running (bench copy xu3), the off power read 2.1, 1.3, 0.9 and 0.6 uW
over four successive windows of 4 reference cycles at typ, still falling, and the self-bias node x
had drifted from 0.6 V to 0.94 V and was still rising; a and b swung 0.2 V either side of it
(benches/div4_tspc.sp with temporary window prints, build/signoff/div4_tspc.sim.div4_tspc/spec/
div4_tspc/typ/).

**Cause.** With the tails open, x, a and b float as one group. The pulled-up o charged the PMOS
common source ps through mp2 whenever b swung low, and ps charged x through mp1: a slow charge of
the coupling capacitors, not leakage. x would have settled near vdd less a threshold, putting the
peaks of a near 1.3 V and beyond against ground, and the PMOS pair's gates (bulk at vdd) more than
1.32 V below their bulk when the swing was low.

**Fix.** en low now pulls x and o to ground (mn8, mn7), so a and b settle at ground through their
resistors and keep only the coupled swing; the PMOS pair has its bulk on its own source ps, which
discharges with them, so its gate-to-bulk voltage stays small. The same run then read an off power
of 0.03 to 0.06 uW (leakage) at every corner, and the bench's lv_max_v figure reads vdd.
