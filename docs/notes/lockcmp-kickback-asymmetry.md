# lockcmp: kickback through unequal input impedances flipped comparator B

**Seen.** First cut: comparator A compared the shifted tap fpd with the follower output fn directly,
and B compared fnd with fp. At -200 mV (sp - sn) B reported "inside the window": at the start of
evaluation the shifted tap fnd (behind the 8 to 17 kohm shift resistor) was pulled down 156 mV by the
falling tail node, fp (the follower's low-impedance output) only 60 mV, and the difference swamped
the 100 mV shift (debug run of the lockcmp bench at typ, nodes xdut.fnd and xdut.fp).

**Cause.** A StrongARM's tail node falls by about 0.7 V when it fires and couples through the input
gate capacitance into both inputs; with unequal source impedances the common kick becomes a
differential one.

**Fix.** Each follower drives two equal rppd taps: the shifted one with the cascoded sink and an
unshifted one with the same resistor and an off NMOS of the cascode's size; each comparator compares
a shifted tap with an unshifted tap, and a 9 fF cap_cmim sits on every tap. The window then came out
symmetric at 117.5 mV against a 110 mV DC shift, and after trimming the resistor at 100 +- 8 mV at
all corners (build/signoff/lockcmp.sim.lockcmp/spec/lockcmp/*/run.log).
