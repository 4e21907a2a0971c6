# div4_tspc: output edges and duty cycle at the slow corner

**Seen.** With a two-inverter output buffer (3/6 um then 6/12 um), the 10-90 % edges into 40 fF were
59 and 60 ps at the slow corner, over the 50 ps allowed; widening the last TSPC stage to sharpen y2
moved the duty cycle to 47.8 % (benches/div4_tspc.sp, --corner slow, build/signoff/
div4_tspc.sim.div4_tspc/spec/div4_tspc/slow/).

**Cause.** At ss, 1.14 V and 125 C a fan-out of about 3 gives 90 to 100 ps edges on the buffer's inner
nodes, and two stages cannot taper from the small TSPC output to 40 fF. The TSPC output rises later
than it falls (its rise waits for the precharged node to discharge), so any change in the last stage
moves the duty cycle.

**Fix.** Three tapered inverters (2/2.4, 5/10, 14/28 um), so out = not y2, with y2 reset high by a weak
PMOS so that out still parks low; the first inverter is skewed (strong NMOS) to cancel the late rise
of y2. Edges are now 43/38 ps at slow, 33/28 ps at typ and 25/22 ps at fast, and the duty cycle 49.9 to
50.0 %.
