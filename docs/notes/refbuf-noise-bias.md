# refbuf: the .noise bias point of an eight-inverter chain

**Seen.** Two traps on the way to the bench's noise figures (bench refbuf).

1. With the input at a DC level of vdd/2, a chain of high gain sits off its switching threshold (by
   -8.7 mV at typical): every stage after the first two is at a rail and the noise at out is the
   last stage's, small and meaningless. Biasing instead at the input level that puts out itself at
   vdd/2 (bisection on .op) gives a linear gain near 1e10 and an output density of about 1e11
   nV/rtHz, also meaningless as a figure.
2. At the fast corner (ff, -40 C) the bisection on out failed: one .op at an input within a few nV
   of the threshold did not converge ("Transient op failed, timestep too small", nodes NaN), which
   voids the run. The same .op converges everywhere more than a few uV away.

**Cause.** The gain of the whole chain at its crossing is about 1e10: the .op has to resolve the
input to 1e-10 V, and the Newton iteration from a cold start wanders.

**Fix.** The bench biases stages 1 to 4 at their crossing (bisection on the fourth stage's output,
n4, to 10 nV at the input: a gain of about 1e4, which converges at every corner) and takes the noise
at n4 referred to the input, and at n1 for the first inverter's output density. The last four stages
are fed edges of 70 ps or less (10-90 %, a slew of 14 V/ns or more at slow, about 20 times the
input's 0.75 V/ns), so their share of the jitter is small and left out. The threshold offset
trip_off_mv comes from a bisection on out that stops at 10 uV. The transient starts at the sine's
peak (phase 90 degrees), far from the threshold, so its own .op converges at once.
